first integrator for the model: gain, offset and noise of ota1
.include $ROOT/levels/int2.sp

vdd vdd 0 {vdd}

* static converting state: RST, CH and DAC low, PHI1 high
* int2 is held in reset, so its summing nodes have a DC path and the
* sampling caps load x1 as they do on phi1.
vlow low 0 0
vhigh high 0 {vdd}
rpd low pd 1k
rrst low rst 1k
rrstb high rstb 1k
rch low ch 1k
rchb high chb 1k
rdac low dac 1k
rdacb high dacb 1k
rphi1 high phi1 1k
rphi1b low phi1b 1k
rphi2 low phi2 1k
rphi2b high phi2b 1k
rd low d 1k
rrst2 high rst2 1k
rrst2b low rst2b 1k
rdb high db 1k

* reference nodes at typical levels; their noise comes from the reference run
vbeh vbeh 0 0.42
vbel vbel 0 0.34
vctp vctp 0 0.05
vctn vctn 0 0.02
vctz tap1 0 0.0

* shunt, 1 V differential in the AC run
vsp sp_src 0 dc 0.1 ac 0.5
vsn sn_src 0 dc 0.1 ac 0.5 180
rsp sp_src vsp 100
rsn sn_src vsn 100

xbias vdd 0 pd ibref ibota1 ibota2 bias
xloadref ibref ibref vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcdac vdd 0 vsp vsn vbeh vbel vctp vctn tap1 sp sn vcm rst rstb ch chb dac dacb cdac
xota1 vdd 0 pd ibota1 sp sn x1p x1n ch chb vcm ota1

* The summing nodes float while converting. 10 GOhm gives them a DC level
* against the switches' leakage, and its noise at 20 kHz is 1.5 nV/rtHz
* on 7 pF, 1 % of ota1's noise power.
rsp_dc sp vcm 1e10
rsn_dc sn vcm 1e10

* C_INT as in the modulator, and int2 sampling x1
xcinta x1p x1n sky130_fd_pr__cap_mim_m3_1 w=86.6 l=86.6
xcintb x1n x1p sky130_fd_pr__cap_mim_m3_1 w=86.6 l=86.6
xint2 vdd 0 pd ibota2 x1p x1n x2p x2n phi1 phi1b phi2 phi2b d db rst2 rst2b int2

.control
set num_threads=1

* capacitor values from the simulator
let c_in = @c.xcdac.xcinp.c1[capacitance]
let c_ptat = @c.xcdac.xcptp.c1[capacitance]
let c_c = @c.xcdac.xccp.c1[capacitance]
let c_f = @c.xcdac.xcfp.c1[capacitance]
let c_s = @c.xint2.xcsp.c1[capacitance]
let c_i = @c.xint2.xci1.c1[capacitance] + @c.xint2.xci2.c1[capacitance] + @c.xint2.xci3.c1[capacitance] + @c.xint2.xci4.c1[capacitance]
let c_d = @c.xint2.xcdpb.c1[capacitance]
echo "c_in = $&c_in"
echo "c_ptat = $&c_ptat"
echo "c_c = $&c_c"
echo "c_f = $&c_f"
echo "c_s = $&c_s"
echo "c_i = $&c_i"
echo "c_d = $&c_d"

* open-loop operating point
op
let x1_dc = v(x1p) - v(x1n)
echo "x1_dc = $&x1_dc"
let x2_cm = (v(x2p) + v(x2n)) / 2
echo "x2_cm = $&x2_cm"
set x1 = $&x1_dc

* gain of ota1 onto C_INT, near DC and at the chopping frequency
ac lin 1 1 1
let a_dc = abs(v(x1p) - v(x1n)) / abs(v(sp) - v(sn))
echo "a_dc = $&a_dc"
let ota_offset = -$x1 / a_dc
echo "ota_offset = $&ota_offset"
ac lin 1 20k 20k
let a_20k = abs(v(x1p) - v(x1n)) / abs(v(sp) - v(sn))
let share = abs(v(sp) - v(sn)) / abs(v(vsp) - v(vsn))
echo "a_20k = $&a_20k"
echo "share = $&share"
set gain_20k = $&a_20k

* input-referred noise of ota1 and its input network at 20 kHz
noise v(x1p, x1n) vsp lin 1 20k 20k
let ota_density = onoise_spectrum / $gain_20k
echo "ota_density = $&ota_density"
.endc
.end
