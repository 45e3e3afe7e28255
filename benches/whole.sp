whole macro, +20 mV, 256 cycles
.include $ROOT/levels/int2.sp
.include $ROOT/levels/modulator.sp
.include $ROOT/levels/ricochet.sp
.include $ROOT/build/rtl/ricochet_seq_event.sp

* supply
vdd vdd 0 {vdd}

* shunt at +20 mV and 0.1 V common mode, through the Kelvin sense lines
vsp sp_src 0 0.11
vsn sn_src 0 0.09
rsp sp_src vsp 100
rsn sn_src vsn 100

* 20.48 MHz clock with 1 ns edges
vclk clk_src 0 pulse(0 {vdd} 20n 1n 1n 23.414n 48.828n)
rclk clk_src clk 50

* enable after 0.5 us
ven en_src 0 pwl(0 0 0.5u 0 0.502u {vdd})
ren en_src en 1k

* mid trim code, TRIMC = 8 and TRIMF = 4
vhigh high 0 {vdd}
rc3 high tc3 1k
rc2 0 tc2 1k
rc1 0 tc1 1k
rc0 0 tc0 1k
rf2 high tf2 1k
rf1 0 tf1 1k
rf0 0 tf0 1k

xdut vdd 0 vsp vsn clk en tc3 tc2 tc1 tc0 tf2 tf1 tf0 dout dstb ready ricochet

* host inputs
cdout dout 0 2p
cdstb dstb 0 2p
cready ready 0 2p

.control
set num_threads=1

* XSPICE event models cut trtol to 1 by default, which more than doubles the run time
option xtrtol=7
option klu
save v(vdd) v(en) v(dout) v(dstb) v(ready) v(vsp) v(vsn) i(vdd)
+ v(xdut.vbeh) v(xdut.vbel) v(xdut.vctp) v(xdut.vctn) v(xdut.tap1)
+ v(xdut.dac) v(xdut.dacb) v(xdut.ch) v(xdut.chb)
+ v(xdut.phi1) v(xdut.xmod.x1p) v(xdut.xmod.x1n) v(xdut.xmod.x2p) v(xdut.xmod.x2n)
* Cap the step at 20 ns, not at the 1 ns output step that sets the sampling
* grid. The switching edges set the steps inside every slot; against a 10 ns
* cap the mean error moved by less than 1e-5 at every corner.
tran 1n 62.5u 0 20n

* capacitor values of one cdac side, from the simulator
let c_in = @c.xdut.xmod.xcdac.xcinp.c1[capacitance]
let c_c = @c.xdut.xmod.xcdac.xccp.c1[capacitance]
let c_f = @c.xdut.xmod.xcdac.xcfp.c1[capacitance]
echo "c_in_f = $&c_in"
echo "c_c_f = $&c_c"
echo "c_f_f = $&c_f"

* supply current over the 256 converting cycles
let vhalf = 0.5 * v(vdd)[0]
meas tran t_en when v(en)=$&vhalf rise=1
meas tran t_ready when v(ready)=$&vhalf rise=1
let t_end = t_ready + 256 * 195.3125e-9
meas tran i_mean avg i(vdd) from=$&t_ready to=$&t_end
let i_active_ua = -i_mean * 1e6
let t_wake_ready_us = (t_ready - t_en) * 1e6
echo "t_wake_ready_us = $&t_wake_ready_us"
echo "i_active_ua = $&i_active_ua"

* break-before-make gaps at 20 % of VDD, where the cdac switches are off
* A DACB fall always pairs with the next DAC rise, and a DAC fall with the
* next DACB rise, so the first of each after READY belong together.
let vlow = 0.2 * v(vdd)[0]
meas tran t_dacb_off when v(xdut.dacb)=$&vlow fall=1 from=$&t_ready
meas tran t_dac_on when v(xdut.dac)=$&vlow rise=1 from=$&t_ready
meas tran t_dac_off when v(xdut.dac)=$&vlow fall=1 from=$&t_ready
meas tran t_dacb_on when v(xdut.dacb)=$&vlow rise=1 from=$&t_ready
meas tran t_chb_off when v(xdut.chb)=$&vlow fall=1 from=$&t_ready
meas tran t_ch_on when v(xdut.ch)=$&vlow rise=1 from=$&t_ready
let gap_dac_rise_ns = (t_dac_on - t_dacb_off) * 1e9
let gap_dac_fall_ns = (t_dacb_on - t_dac_off) * 1e9
let gap_ch_rise_ns = (t_ch_on - t_chb_off) * 1e9
echo "gap_dac_rise_ns = $&gap_dac_rise_ns"
echo "gap_dac_fall_ns = $&gap_dac_fall_ns"
echo "gap_ch_rise_ns = $&gap_ch_rise_ns"

* sampled waveforms for the bitstream, the reference and the integrator states
linearize v(dout) v(dstb) v(ready) v(vsp) v(vsn) v(xdut.vbeh) v(xdut.vbel) v(xdut.vctp) v(xdut.vctn) v(xdut.tap1)
+ v(xdut.phi1) v(xdut.xmod.x1p) v(xdut.xmod.x1n) v(xdut.xmod.x2p) v(xdut.xmod.x2n)
set wr_singlescale
set wr_vecnames
wrdata whole.txt v(dout) v(dstb) v(ready) v(vsp) v(vsn) v(xdut.vbeh) v(xdut.vbel) v(xdut.vctp) v(xdut.vctn) v(xdut.tap1)
+ v(xdut.phi1) v(xdut.xmod.x1p) v(xdut.xmod.x1n) v(xdut.xmod.x2p) v(xdut.xmod.x2n)
.endc
.end
