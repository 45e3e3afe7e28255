reference recovery after a train of DAC steps into the cdac

* supply
vdd vdd 0 {vdd}

* bias and reference core
* The trim pins come from sources, so that the control block can run the mid
* code (68: TRIMC = 8, TRIMF = 4), code 0, where VCTP sits on tap 15 and the
* coarse CTAT plates switch the widest step, and code 127, where both
* selects sit on tap 0, the foot of the divider that carries the pnp bases.
vpd pd 0 0
xbias vdd 0 pd ibref ibota1 vdd bias
vtc3 tc3s 0 {vdd}
vtc2 tc2s 0 0
vtc1 tc1s 0 0
vtc0 tc0s 0 0
vtf2 tf2s 0 {vdd}
vtf1 tf1s 0 0
vtf0 tf0s 0 0
rc3 tc3s tc3 1k
rc2 tc2s tc2 1k
rc1 tc1s tc1 1k
rc0 tc0s tc0 1k
rf2 tf2s tf2 1k
rf1 tf1s tf1 1k
rf0 tf0s tf0 1k
xref vdd 0 pd ibref vbeh vbel tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 eh el refcore
xsel vdd 0 tc3 tc2 tc1 tc0 tf2 tf1 tf0 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vctp vctn refsel

* shunt inputs at 0.1 V common mode through the sense lines, V_S = 0 for
* the mid code and +50 mV (the top of the input range) for codes 0 and 127
vsp sp_src 0 0.1
vsn sn_src 0 0.1
rsp sp_src vsp 100
rsn sn_src vsn 100

* first integrator on the summing nodes, as in the modulator
xota1 vdd 0 pd ibota1 sp sn x1p x1n ch chb vcm ota1
xcinta x1p x1n sky130_fd_pr__cap_mim_m3_1 w=86.6 l=86.6
xcintb x1n x1p sky130_fd_pr__cap_mim_m3_1 w=86.6 l=86.6
* The C_INT reset switches stay on. With no loop around ota1, +50 mV would
* drive x1 to the rail within a few DAC cycles, while in the modulator the
* loop holds x1 near its common mode. The cdac's own reset follows rst.
xmrstn x1p vdd x1n 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrstp x1p 0 x1n vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cdac controls from the drivers block, as in the macro
* EN is high from the start and a few CLK periods let the synchroniser
* release ARSTN, then CLK rests low. The logic-side inputs come from
* sources at the logic rail's level: rst_n rises at 1 us and ch stays 0.
* dac toggles twelve times one modulator cycle apart (5.12 MHz) from 2 us,
* so that the error after each step grows to its steady size, then holds
* 0.6 us low, rises and holds 0.6 us high.
ven en_src 0 pwl(0 0 20n 0 22n {vdd})
ren en_src en 1k
vclk clk_src 0 pwl(0 0 100n 0 101n {vdd} 125n {vdd} 126n 0 149n 0 150n {vdd} 174n {vdd} 175n 0
+ 198n 0 199n {vdd} 223n {vdd} 224n 0 247n 0 248n {vdd} 272n {vdd} 273n 0)
rclk clk_src clk 50
vlpdb lpdb_src 0 pwl(0 0 0.5u 0 0.502u {vdd})
vlrstb lrstb_src 0 pwl(0 0 1u 0 1.002u {vdd})
vldac ldac_src 0 pwl(0 0 2000n 0 2002n {vdd} 2195.312n {vdd} 2197.312n 0
+ 2390.625n 0 2392.625n {vdd} 2585.938n {vdd} 2587.938n 0 2781.25n 0 2783.25n {vdd}
+ 2976.562n {vdd} 2978.562n 0 3171.875n 0 3173.875n {vdd} 3367.187n {vdd} 3369.187n 0
+ 3562.5n 0 3564.5n {vdd} 3757.812n {vdd} 3759.812n 0 3953.125n 0 3955.125n {vdd}
+ 4148.438n {vdd} 4150.438n 0 4748.438n 0 4750.438n {vdd})
rlpdb lpdb_src lpdb 1k
rlrstb lrstb_src lrstb 1k
rldac ldac_src ldac 1k
rlow 0 llow 1k
xdrv vdd 0 en clk vddl clkg arstn
+ lpdb lrstb llow ldac llow llow llow llow llow llow
+ pd_drv pdb_drv rst rstb ch chb dac dacb d db phi1 phi1b phi2 phi2b strobe
+ dout dstb ready drivers

* estimated wire loads of the macro's control nets
cwire_dac dac 0 50f
cwire_dacb dacb 0 50f
cwire_ch ch 0 50f
cwire_chb chb 0 50f

xcdac vdd 0 vsp vsn vbeh vbel vctp vctn tap1 sp sn vcm rst rstb ch chb dac dacb cdac

* tight tolerances, since the figure is tens of microvolts on 0.3 V
.options reltol=1e-5 vntol=1e-8 abstol=1e-13 method=gear

.control
set num_threads=1
save v(vdd) v(dac) v(dacb) v(vbeh) v(vbel) v(vctp) v(vctn) v(tap1)
* the trim pins' high level, taken before the first run changes them
let high = @vtc3[dc]
* Run 0 is the mid code at V_S = 0, run 1 code 0 and run 2 code 127, both at
* V_S = +50 mV. The figure is the worst of the three.
set worst_all = 0
foreach run 0 1 2
  if $run = 1
    alter vtc3 dc=0
    alter vtf2 dc=0
    alter vsp dc=0.125
    alter vsn dc=0.075
  end
  if $run = 2
    alter vtc3 dc=$&high
    alter vtc2 dc=$&high
    alter vtc1 dc=$&high
    alter vtc0 dc=$&high
    alter vtf2 dc=$&high
    alter vtf1 dc=$&high
    alter vtf0 dc=$&high
  end
  * Cap the step at 0.2 ns. It read within 0.1 uV of a 0.05 ns cap at code
  * 127 and ss 125 C.
  tran 0.1n 5.35u 1.7u 0.2n
  let half = v(vdd)[0] / 2
  let tend = time[length(time) - 1]

  * Each of the 13 steps is timed from its first driver edge: dacb falls
  * first on a rising step, dac on a falling one. Each node's widest
  * excursion from 40 ns after that edge until 50 ns before the next one,
  * or before the end of the run, is taken against its level there.
  meas tran t_edge when v(dacb)=$&half fall=1
  let rises = 1
  let falls = 0
  let step = 0
  let worst = 0
  let worst_step = -1
  set worst_node = none
  while step < 13
    if step < 12
      if step % 2 = 0
        let falls = falls + 1
        meas tran t_next when v(dac)=$&half fall=$&falls
      else
        let rises = rises + 1
        meas tran t_next when v(dacb)=$&half fall=$&rises
      end
    else
      let t_next = tend
    end
    let from = t_edge + 40n
    let to = t_next - 50n
    foreach node vbeh vbel vctp vctn tap1
      meas tran level find v($node) at=$&to
      meas tran top max v($node) from=$&from to=$&to
      meas tran bottom min v($node) from=$&from to=$&to
      let err = max(top - level, level - bottom)
      if err > worst
        let worst = err
        let worst_step = step
        set worst_node = $node
      end
    end
    let t_edge = t_next
    let step = step + 1
  end
  let run_uv = worst * 1e6
  echo "run $run: worst $&run_uv uV on $worst_node after step $&worst_step"
  echo "err_uv_run$run = $&run_uv"
  echo "step_run$run = $&worst_step"
  let worst = max(worst, $worst_all)
  set worst_all = "$&worst"

  * keep the waveforms for the datasheet
  set wr_singlescale
  set wr_vecnames
  if $run = 0
    wrdata dacstep_mid.txt v(dacb) v(dac) v(vbeh) v(vbel) v(vctp) v(vctn)
  end
  if $run = 1
    wrdata dacstep_low.txt v(dacb) v(dac) v(vbeh) v(vbel) v(vctp) v(vctn)
  end
  if $run = 2
    wrdata dacstep_top.txt v(dacb) v(dac) v(vbeh) v(vbel) v(vctp) v(vctn)
  end
end
let err_uv = $worst_all * 1e6
echo "err_40ns_uv = $&err_uv"
.endc

.end
