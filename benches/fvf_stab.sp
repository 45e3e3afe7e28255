follower loop gain at the gate of M2, converting and in reset
* refcore_open is not a library cell, so its schematic is read here. The
* loop is therefore always the schematic's, even once refcore is drawn.
.include $ROOT/cells/refcore.sp

* supply
vdd vdd 0 {vdd}

* bias and reference core, mid trim code
vpd pd 0 0
xbias vdd 0 pd ibref vdd vdd bias
rc3 vdd tc3 1k
rc2 0 tc2 1k
rc1 0 tc1 1k
rc0 0 tc0 1k
rf2 vdd tf2 1k
rf1 0 tf1 1k
rf0 0 tf0 1k
xref vdd 0 pd ibref vbeh vbel xh gh xl gl tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 eh el refcore_open
xsel vdd 0 tc3 tc2 tc1 tc0 tf2 tf1 tf0 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vctp vctn refsel

* Middlebrook probe at each gate of M2
* The voltage source breaks the loop between X and the gate, and the
* current source injects at the gate. Both carry no DC.
vih gh xh dc 0 ac 0
iih 0 gh dc 0 ac 0
vil gl xl dc 0 ac 0
iil 0 gl dc 0 ac 0

* cdac load with static controls
* The summing nodes get 1 Gohm to VCM only to define the operating point.
vsp vsp 0 0.1
vsn vsn 0 0.1
vcm vcm 0 0.45
rdcp sp vcm 1g
rdcn sn vcm 1g
* estimated ota1 gate load
cgp sp 0 1p
cgn sn 0 1p
vrst rst_src 0 0
vrstb rstb_src 0 {vdd}
vdac dac_src 0 {vdd}
vdacb dacb_src 0 0
rrst rst_src rst 1k
rrstb rstb_src rstb 1k
rdac dac_src dac 1k
rdacb dacb_src dacb 1k
rch 0 ch 1k
rchb vdd chb 1k
xcdac vdd 0 vsp vsn vbeh vbel vctp vctn tap1 sp sn vcm rst rstb ch chb dac dacb cdac

.control
set num_threads=1
set wr_singlescale

* Converting puts one C_PTAT on each follower (DAC = 1). Reset puts both
* on VBEL. T = (Tv Ti - 1) / (Tv + Ti + 2) from the two injections.
let pass = 0
while pass < 2
  set state = conv
  if pass = 1
    set state = reset
    op
    let high = v(vdd)
    alter vrst dc = $&high
    alter vrstb dc = 0
  end
  foreach side h l
    alter vi$side acmag = 1
    ac dec 40 1k 10g
    let tv = -v(x$side) / v(g$side)
    set voltage = $curplot
    alter vi$side acmag = 0
    alter ii$side acmag = 1
    ac dec 40 1k 10g
    let ti = i(vi$side) / (1 - i(vi$side))
    let t = ({$voltage}.tv * ti - 1) / ({$voltage}.tv + ti + 2)
    wrdata fvf_{$side}_{$state}.txt t
    alter ii$side acmag = 0
  end
  let pass = pass + 1
end
.endc

.end
