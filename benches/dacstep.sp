reference recovery after a DAC step into the cdac

* supply
vdd vdd 0 {vdd}

* bias and reference core
* The trim pins come from sources, so that the control block can run the mid
* code (68: TRIMC = 8, TRIMF = 4) and then code 0, where VCTP sits on tap 15
* and the coarse CTAT plates switch the widest step.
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
* the mid code and +50 mV (the top of the input range) for code 0
vsp sp_src 0 0.1
vsn sn_src 0 0.1
rsp sp_src vsp 100
rsn sn_src vsn 100

* first integrator on the summing nodes, as in the modulator
xota1 vdd 0 pd ibota1 sp sn x1p x1n ch chb vcm ota1
xcinta x1p x1n sky130_fd_pr__cap_mim_m3_1 w=86.6 l=86.6
xcintb x1n x1p sky130_fd_pr__cap_mim_m3_1 w=86.6 l=86.6
xmrstn x1p rst x1n 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrstp x1p rstb x1n vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cdac controls from the drivers block, as in the macro
* EN is high from the start and a few CLK periods let the synchroniser
* release ARSTN, then CLK rests low. The logic-side inputs come from
* sources at the logic rail's level: rst_n rises at 1 us, dac rises near
* 2 us and falls at 3 us, ch stays 0.
ven en_src 0 pwl(0 0 20n 0 22n {vdd})
ren en_src en 1k
vclk clk_src 0 pwl(0 0 100n 0 101n {vdd} 125n {vdd} 126n 0 149n 0 150n {vdd} 174n {vdd} 175n 0
+ 198n 0 199n {vdd} 223n {vdd} 224n 0 247n 0 248n {vdd} 272n {vdd} 273n 0)
rclk clk_src clk 50
vlpdb lpdb_src 0 pwl(0 0 0.5u 0 0.502u {vdd})
vlrstb lrstb_src 0 pwl(0 0 1u 0 1.002u {vdd})
vldac ldac_src 0 pwl(0 0 2u 0 2.002u {vdd} 3u {vdd} 3.002u 0)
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
* Run 0 is the mid code at V_S = 0, run 1 code 0 at V_S = +50 mV. The
* figure is the worse of the two.
set worst_all = 0
foreach run 0 1
  if $run = 1
    alter vtc3 dc=0
    alter vtf2 dc=0
    alter vsp dc=0.125
    alter vsn dc=0.075
  end
  * Cap the step at 0.2 ns. It read 0.1 to 0.5 uV above a 0.05 ns cap, in
  * 55 to 66 % of the time of the 0.1 ns cap that the output step would set.
  tran 0.1n 4u 1.5u 0.2n
  let half = v(vdd)[0] / 2

  * time both steps from their first edge
  meas tran t_rise when v(dacb)=$&half fall=1
  meas tran t_fall when v(dac)=$&half fall=1
  let rise40 = t_rise + 40n
  let fall40 = t_fall + 40n

  * take each node's widest excursion from 40 ns after the edge until 50 ns
  * before the next one, against its level at that point
  let worst = 0
  foreach node vbeh vbel vctp vctn tap1
    meas tran b_$node find v($node) at=2.95u
    meas tran rmax_$node max v($node) from=$&rise40 to=2.95u
    meas tran rmin_$node min v($node) from=$&rise40 to=2.95u
    meas tran d_$node find v($node) at=3.95u
    meas tran fmax_$node max v($node) from=$&fall40 to=3.95u
    meas tran fmin_$node min v($node) from=$&fall40 to=3.95u
    let err_r = max(rmax_$node - b_$node, b_$node - rmin_$node)
    let err_f = max(fmax_$node - d_$node, d_$node - fmin_$node)
    let worst = max(worst, max(err_r, err_f))
    echo "run $run, $node: rise $&err_r V, fall $&err_f V"
  end
  let run_uv = worst * 1e6
  echo "err_uv_run$run = $&run_uv"
  let worst = max(worst, $worst_all)
  set worst_all = "$&worst"

  * keep the step waveforms for the datasheet
  set wr_singlescale
  set wr_vecnames
  if $run = 0
    wrdata dacstep_mid.txt v(dacb) v(dac) v(vbeh) v(vbel) v(vctp) v(vctn)
  else
    wrdata dacstep_low.txt v(dacb) v(dac) v(vbeh) v(vbel) v(vctp) v(vctn)
  end
end
let err_uv = $worst_all * 1e6
echo "err_40ns_uv = $&err_uv"
.endc

.end
