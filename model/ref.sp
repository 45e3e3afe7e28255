reference for the model: levels and noise
* the supply is the noise run's input source, so it carries an AC value
vdd vdd 0 dc {vdd} ac 1

* trim pins from the bench's trimc and trimf
vc3 c3 0 {vdd * floor(trimc / 8)}
vc2 c2 0 {vdd * (floor(trimc / 4) - 2 * floor(trimc / 8))}
vc1 c1 0 {vdd * (floor(trimc / 2) - 2 * floor(trimc / 4))}
vc0 c0 0 {vdd * (trimc - 2 * floor(trimc / 2))}
vf2 f2 0 {vdd * floor(trimf / 4)}
vf1 f1 0 {vdd * (floor(trimf / 2) - 2 * floor(trimf / 4))}
vf0 f0 0 {vdd * (trimf - 2 * floor(trimf / 2))}
rc3 c3 tc3 1k
rc2 c2 tc2 1k
rc1 c1 tc1 1k
rc0 c0 tc0 1k
rf2 f2 tf2 1k
rf1 f1 tf1 1k
rf0 f0 tf0 1k

* static converting state, DAC low, through 1 kOhm
vlow low 0 0
vhigh high 0 {vdd}
rpd low pd 1k
rrst low rst 1k
rrstb high rstb 1k
rch low ch 1k
rchb high chb 1k
rdac low dac 1k
rdacb high dacb 1k

xbias vdd 0 pd ibref ibota1 ibota2 bias
xloadota1 ibota1 ibota1 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xloadota2 ibota2 ibota2 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xref vdd 0 pd ibref vbeh vbel tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 eh el refcore
xsel vdd 0 tc3 tc2 tc1 tc0 tf2 tf1 tf0 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vctp vctn refsel

* cdac load, summing nodes on a common-mode source
vsp vsp 0 0.1
vsn vsn 0 0.1
vcm vcm 0 0.45
xcdac vdd 0 vsp vsn vbeh vbel vctp vctn tap1 sp sn vcm rst rstb ch chb dac dacb cdac
rsp_dc sp vcm 1e12
rsn_dc sn vcm 1e12

.control
set num_threads=1
op
echo "vbeh = $&v(vbeh)"
echo "vbel = $&v(vbel)"
* taps against tap 1, which the CTAT plates return to
let vctp = v(vctp) - v(tap1)
let vctn = v(vctn) - v(tap1)
echo "vctp = $&vctp"
echo "vctn = $&vctn"

* noise of VBEH - VBEL at the chopping frequency and at half the modulator's rate
noise v(vbeh, vbel) vdd lin 1 20k 20k
let density = onoise_spectrum
echo "ref_density_20k = $&density"
noise v(vbeh, vbel) vdd lin 1 2.56meg 2.56meg
let density = onoise_spectrum
echo "ref_density = $&density"
.endc
.end
