follower loop gain with and without the cdac load

* supply
vdd vdd 0 {vdd}

* bias and reference core, mid trim code
vpd pd 0 0
xbias vdd 0 pd ibref vdd vdd bias
rc3 vdd tc3 1k
rc2 0 tc2 1k
rc1 0 tc1 1k
rc0 0 tc0 1k
rf2 0 tf2 1k
rf1 0 tf1 1k
rf0 0 tf0 1k
xref vdd 0 pd ibref tc3 tc2 tc1 tc0 tf2 tf1 tf0 vbeh vbel vctp vctn refcore

* cdac load with DAC = 1, so each follower carries one C_PTAT
* The summing nodes get 1 Gohm to VCM only to define the operating point.
vsp vsp 0 0.1
vsn vsn 0 0.1
vcm vcm 0 0.45
rdcp sp vcm 1g
rdcn sn vcm 1g
cgp sp 0 1p
cgn sn 0 1p
vlow low 0 0
vhigh high 0 {vdd}
xcdac vdd 0 vsp vsn dbeh dbel dctp dctn sp sn vcm low high low high high low cdac

* load links, open for the unloaded runs and closed for the loaded ones
rlh dbeh vbeh 1e12
rll dbel vbel 1e12
rlp dctp vctp 1e12
rln dctn vctn 1e12
rdh dbeh 0 1e6
rdl dbel 0 1e6
rdp dctp 0 1e6
rdn dctn 0 1e6

* loop breakers: 1 F on the gate of M2 kills the loop for AC only
ckh xref.xh 0 1e-18
ckl xref.xl 0 1e-18

* test currents
ih 0 vbeh dc 0 ac 0
il 0 vbel dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
save v(vbeh) v(vbel)

* The return ratio comes from the output impedance with the loop closed
* (Z) and with M2's gate held (Z0): T = Z0 / Z - 1.
let pass = 0
while pass < 2
  if pass = 1
    alter rlh = 1m
    alter rll = 1m
    alter rlp = 1m
    alter rln = 1m
    alter rdh = 1e12
    alter rdl = 1e12
    alter rdp = 1e12
    alter rdn = 1e12
    set suffix = _load
  else
    set suffix = ""
  end
  foreach side h l
    alter i$side ac = 1
    ac dec 20 1k 10g
    set closed = $curplot
    alter ck$side = 1
    ac dec 20 1k 10g
    let t = v(vbe$side) / {$closed}.v(vbe$side) - 1
    wrdata fvf_{$side}{$suffix}.txt t
    alter ck$side = 1e-18
    alter i$side ac = 0
  end
  let pass = pass + 1
end
.endc

.end
