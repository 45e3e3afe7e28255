summing-node drift over the longest burst

* supply
vdd vdd 0 {vdd}

* bias and reference core, mid trim code
vpd pd_src 0 0
rpd pd_src pd 1k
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

* shunt at +20 mV and 0.1 V common mode
vsp sp_src 0 0.11
vsn sn_src 0 0.09
rsp sp_src vsp 100
rsn sn_src vsn 100

* controls through kit buffers: RST falls at 20 us, then DAC and CH hold
vrst rst_src 0 pwl(0 {vdd} 20u {vdd} 20.002u 0)
rrst rst_src rst_a 1k
xbrst rst_a 0 0 vdd vdd rst sky130_fd_sc_hd__buf_4
xbrstb rst_a 0 0 vdd vdd rstb sky130_fd_sc_hd__inv_4
rdac vdd dac_a 1k
xbdac dac_a 0 0 vdd vdd dac sky130_fd_sc_hd__buf_4
xbdacb dac_a 0 0 vdd vdd dacb sky130_fd_sc_hd__inv_4
rch 0 ch_a 1k
xbch ch_a 0 0 vdd vdd ch sky130_fd_sc_hd__buf_4
xbchb ch_a 0 0 vdd vdd chb sky130_fd_sc_hd__inv_4

xcdac vdd 0 vsp vsn vbeh vbel vctp vctn tap1 sp sn vcm rst rstb ch chb dac dacb cdac
xota1 vdd 0 pd ibota1 sp sn x1p x1n ch chb vcm ota1

* without the loop the integrator would rail, so a resistor holds x1 near
* its common mode and keeps the input pair's Miller coupling realistic
rx1 x1p x1n 100k
cx1p x1p 0 1p
cx1n x1n 0 1p

.control
set num_threads=1
save v(sp) v(sn) v(vcm)
tran 1u 50.03m 0 20u
meas tran sp_start find v(sp) at=30u
meas tran sn_start find v(sn) at=30u
meas tran sp_end find v(sp) at=50.03m
meas tran sn_end find v(sn) at=50.03m
let drift_cm_mv = ((sp_end + sn_end) - (sp_start + sn_start)) / 2 * 1e3
let drift_dm_mv = ((sp_end - sn_end) - (sp_start - sn_start)) * 1e3
echo "drift_cm_mv = $&drift_cm_mv"
echo "drift_dm_mv = $&drift_dm_mv"
.endc
.end
