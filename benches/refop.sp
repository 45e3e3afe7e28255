reference follower window with the bias and the cdac load

* blocks that are no cells of the drawn core's own configuration
.include $ROOT/cells/bias.sp
.include $ROOT/cells/refsel.sp
.include $ROOT/cells/cdac.sp

* supply, with refcore's own current sensed
vdd vdd 0 {vdd}
vsense vdd vddref 0

* power-down falls at 0.5 us through a kit buffer
vpd pd_src 0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0)
rpd pd_src pd_a 1k
xbpd pd_a 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2

* bias and reference core, mid trim code (TRIMC = 8, TRIMF = 4)
xbias vdd 0 pd ibref vdd vdd bias
rc3 vdd tc3 1k
rc2 0 tc2 1k
rc1 0 tc1 1k
rc0 0 tc0 1k
rf2 vdd tf2 1k
rf1 0 tf1 1k
rf0 0 tf0 1k
xref vddref 0 pd ibref vbeh vbel tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 eh el refcore
xsel vdd 0 tc3 tc2 tc1 tc0 tf2 tf1 tf0 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vctp vctn refsel

* shunt inputs and ota1 input side
vsp sp_src 0 0.1
vsn sn_src 0 0.1
rsp sp_src vsp 100
rsn sn_src vsn 100
vcm vcm_src 0 0.45
rcm vcm_src vcm 1k
* estimated ota1 gate load
cgp sp 0 1p
cgn sn 0 1p

* converting state, DAC = 1, through kit buffers
* RST falls at 1 us, so one C_PTAT sits on each follower at the end.
vrst rst_src 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
vrstb rstb_src 0 pwl(0 0 1.003u 0 1.005u {vdd})
vlow low_src 0 0
vhigh high_src 0 {vdd}
rrst rst_src rst_a 1k
rrstb rstb_src rstb_a 1k
rch low_src ch_a 1k
rchb high_src chb_a 1k
rdac high_src dac_a 1k
rdacb low_src dacb_a 1k
xbrst rst_a 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
xbrstb rstb_a 0 0 vdd vdd rstb sky130_fd_sc_hd__buf_2
xbch ch_a 0 0 vdd vdd ch sky130_fd_sc_hd__buf_2
xbchb chb_a 0 0 vdd vdd chb sky130_fd_sc_hd__buf_2
xbdac dac_a 0 0 vdd vdd dac sky130_fd_sc_hd__buf_2
xbdacb dacb_a 0 0 vdd vdd dacb sky130_fd_sc_hd__buf_2

xcdac vdd 0 vsp vsn vbeh vbel vctp vctn tap1 sp sn vcm rst rstb ch chb dac dacb cdac

.control
set num_threads=1
save v(vbeh) v(vbel) v(eh) v(el) i(vsense)
tran 5n 6u

* window and current over the last microsecond
meas tran vbeh_min min v(vbeh) from=5u to=6u
meas tran vbeh_max max v(vbeh) from=5u to=6u
meas tran vbel_min min v(vbel) from=5u to=6u
meas tran vbel_max max v(vbel) from=5u to=6u
meas tran i_core avg i(vsense) from=5u to=6u
let low_v = min(vbeh_min, vbel_min)
let high_v = max(vbeh_max, vbel_max)
let i_refcore_ua = i_core * 1e6

* measure the followers' V_GS difference over the same microsecond
let vgs_diff = (v(eh) - v(vbeh)) - (v(el) - v(vbel))
meas tran vgs_diff_min min vgs_diff from=5u to=6u
meas tran vgs_diff_max max vgs_diff from=5u to=6u
let vgs_offset_mv = 1e3 * max(abs(vgs_diff_min), abs(vgs_diff_max))

echo "low_v = $&low_v"
echo "high_v = $&high_v"
echo "i_refcore_ua = $&i_refcore_ua"
echo "vgs_offset_mv = $&vgs_offset_mv"
.endc

.end
