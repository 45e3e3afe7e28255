power-down current with the gate netlist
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

* EN low throughout
ven en 0 0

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
* Gear integration. With the trapezoidal rule the run at tt and 125 C crawled
* at 35 ps steps near 1.9 us and did not finish in 30 minutes; with Gear it
* takes about 2 minutes and reads 0.164 uA, as the trapezoidal rule did on
* the previous core.
option method=gear
save v(vdd) v(ready) i(vdd) v(xdut.vddl) v(xdut.arstn) v(xdut.pd) v(xdut.rst) v(xdut.clkg)
tran 2n 3.1u 0 10n

* power-down current over 41 CLK periods, the logic rail cut
* The operating point is the power-down state, and the mean from 1 us
* agreed with the mean from 4 to 8 us within 0.2 % at tt and ff_hot.
meas tran i_pd avg i(vdd) from=1u to=3.00195u
let i_pd_ua = -i_pd * 1e6
echo "i_pd_ua = $&i_pd_ua"
.endc
.end
