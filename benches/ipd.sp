power-down current, then wake-up through the gate netlist
.include $ROOT/levels/int2.sp
.include $ROOT/levels/modulator.sp
.include $ROOT/levels/ricochet.sp
.include $ROOT/build/rtl/ricochet_seq.sp

* supply
vdd vdd 0 {vdd}

* shunt at +20 mV and 0.1 V common mode
vsp sp_src 0 0.11
vsn sn_src 0 0.09
rsp sp_src vsp 100
rsn sn_src vsn 100

* the host keeps the 20.48 MHz clock running in power-down
vclk clk_src 0 pulse(0 {vdd} 20n 1n 1n 23.414n 48.828n)
rclk clk_src clk 50

* EN low for 8 us, then the macro wakes up
ven en_src 0 pwl(0 0 8u 0 8.002u {vdd})
ren en_src en 1k

* mid trim code
vhigh high 0 {vdd}
rc3 high tc3 1k
rc2 0 tc2 1k
rc1 0 tc1 1k
rc0 0 tc0 1k
rf2 high tf2 1k
rf1 0 tf1 1k
rf0 0 tf0 1k

xdut vdd 0 vsp vsn clk en tc3 tc2 tc1 tc0 tf2 tf1 tf0 dout dstb ready ricochet
cdout dout 0 2p
cdstb dstb 0 2p
cready ready 0 2p

.control
set num_threads=1

option klu
* With the default trtol of 7 the truncation-error control lets the kit
* flops of the sequencer ring after the falling edge of CLKG at ff_hot, and
* they then clock on both edges. trtol=1 costs about 5 % more time.
option trtol=1
save v(vdd) v(en) v(ready) i(vdd) v(xdut.vddl) v(xdut.arstn) v(xdut.pd) v(xdut.rst)
+ v(xdut.clkg) v(xdut.lpdb) v(xdut.lrstb) v(xdut.lready) v(xdut.cmp) v(xdut.strobe)
tran 2n 19.6u 0 10n

* power-down current, CLK running and the logic rail cut
meas tran i_pd avg i(vdd) from=4u to=8u
let i_pd_ua = -i_pd * 1e6
echo "i_pd_ua = $&i_pd_ua"

* READY must follow EN by the settle count, never early
let vhalf = 0.5 * v(vdd)[0]
meas tran t_en when v(en)=$&vhalf rise=1
meas tran t_rdy when v(ready)=$&vhalf rise=1
let t_ready_us = (t_rdy - t_en) * 1e6
echo "t_ready_us = $&t_ready_us"
.endc
.end
