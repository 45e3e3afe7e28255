reference wake-up from power-down into the neutral cdac

* supply
vdd vdd 0 {vdd}

* power-down falls at 1 us through a kit buffer
vpd pd_src 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
rpd pd_src pd_a 1k
xbpd pd_a 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2

* bias and reference core, mid trim code (TRIMC = 8, TRIMF = 4)
xbias vdd 0 pd ibref ibota1 vdd bias
rc3 vdd tc3 1k
rc2 0 tc2 1k
rc1 0 tc1 1k
rc0 0 tc0 1k
rf2 vdd tf2 1k
rf1 0 tf1 1k
rf0 0 tf0 1k
xref vdd 0 pd ibref vbeh vbel tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 eh el refcore
xsel vdd 0 tc3 tc2 tc1 tc0 tf2 tf1 tf0 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vctp vctn refsel

* shunt inputs at 0.1 V common mode through the sense lines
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

* neutral state: RST held, CH and DAC low, all through kit buffers
vrst rst_src 0 pwl(0 {vdd} 1u {vdd})
vlow low_src 0 0
vhigh high_src 0 {vdd}
rrst rst_src rst_a 1k
rrstb low_src rstb_a 1k
rch low_src ch_a 1k
rchb high_src chb_a 1k
rdac low_src dac_a 1k
rdacb high_src dacb_a 1k
xbrst rst_a 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
xbrstb rstb_a 0 0 vdd vdd rstb sky130_fd_sc_hd__buf_2
xbch ch_a 0 0 vdd vdd ch sky130_fd_sc_hd__buf_2
xbchb chb_a 0 0 vdd vdd chb sky130_fd_sc_hd__buf_2
xbdac dac_a 0 0 vdd vdd dac sky130_fd_sc_hd__buf_2
xbdacb dacb_a 0 0 vdd vdd dacb sky130_fd_sc_hd__buf_2

xcdac vdd 0 vsp vsn vbeh vbel vctp vctn tap1 sp sn vcm rst rstb ch chb dac dacb cdac

* 0.1 % of 100 mV is 100 uV, so the tolerances are tightened
.options reltol=1e-5 vntol=1e-8 method=gear

.control
set num_threads=1
save v(vdd) v(pd) v(vbeh) v(vbel) v(vctp) v(vctn) v(tap1)
tran 2n 21u 0.5u
let half = v(vdd)[0] / 2

* cdac capacitors of one side, from the simulator at this corner
let c_in = @c.xcdac.xcinp.c1[capacitance]
let c_c = @c.xcdac.xccp.c1[capacitance]
let c_f = @c.xcdac.xcfp.c1[capacitance]
* V_REF as in ricochet.measure.vref
let vref = 2 * (v(vbeh) - v(vbel)) - (c_c * (v(vctp) - v(tap1)) + c_f * (v(vctn) - v(tap1))) / c_in

* final value from the last microsecond
foreach node vbeh vbel vctp vctn tap1
  meas tran f_$node avg v($node) from=20u to=21u
end
let final = 2 * (f_vbeh - f_vbel) - (c_c * (f_vctp - f_tap1) + c_f * (f_vctn - f_tap1)) / c_in

* last time outside the 0.1 % band, after the power-down release
meas tran t_release when v(pd)=$&half fall=1
let outside = abs(vref - final) gt 1e-3 * abs(final)
let t_settled = vecmax(outside * time)
let t_wake_us = (t_settled - t_release) * 1e6
let final_mv = final * 1e3
echo "vref_final_mv = $&final_mv"
echo "t_wake_us = $&t_wake_us"

* keep the wake-up waveform for the datasheet
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(pd) vref
.endc

.end
