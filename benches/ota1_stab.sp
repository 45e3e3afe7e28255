ota1 common-mode loop gain

vsup vdd 0 {vdd}
vpd pd 0 0
vch ch 0 0
vchb chb 0 {vdd}

xbias vdd 0 pd ibref ibota1 ibota2 bias
xdut vddota1 0 pd ibota1 inp inn outp outn ch chb vcmi ota1

* supply current probe
vota1 vdd vddota1 0

* other bias outputs into diode loads
xloadref ibref ibref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xloadota2 ibota2 ibota2 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* summing nodes, 6.25 pF a side, held at VCMI through 1 TOhm
cinp inp 0 6.25p
cinn inn 0 6.25p
rinp inp vcmi 1e12
rinn inn vcmi 1e12

* C_INT, 30 pF across the outputs, as two antiparallel MIM caps
xcintp outp outn sky130_fd_pr__cap_mim_m3_1 w=86.6 l=86.6
xcintn outn outp sky130_fd_pr__cap_mim_m3_1 w=86.6 l=86.6

* int2 sampling caps, on during phi1
xsamplep outp 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xsamplen outn 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07

* common-mode test current
iinjp 0 outp dc 0 ac 1
iinjn 0 outn dc 0 ac 1

* loop break at the CMFB diode, shorted in AC only when enabled
cbreak xdut.vcmp nbreak 1e-30
vbreak nbreak vdd 0

.control
set num_threads=1
save outp outn vcmi vdd vota1#branch

* supply current, and vds - vdsat of every device that must stay saturated
* Diode-connected devices are left out, being saturated by construction.
op
let i_ota1_ua = i(vota1) * 1e6
print i_ota1_ua
let sat_margin_mv = 1e3
foreach dev xmpbn.msky130_fd_pr__pfet_01v8 xmpbt.msky130_fd_pr__pfet_01v8
+ xmpcn.msky130_fd_pr__pfet_01v8 xmncp.msky130_fd_pr__nfet_01v8 xmnlm.msky130_fd_pr__nfet_01v8
+ xmnrep.msky130_fd_pr__nfet_01v8 xmtail.msky130_fd_pr__pfet_01v8
+ xmina.msky130_fd_pr__pfet_01v8 xminb.msky130_fd_pr__pfet_01v8
+ xmsinka.msky130_fd_pr__nfet_01v8 xmsinkb.msky130_fd_pr__nfet_01v8
+ xmcasna.msky130_fd_pr__nfet_01v8 xmcasnb.msky130_fd_pr__nfet_01v8
+ xmloada.msky130_fd_pr__pfet_01v8 xmloadb.msky130_fd_pr__pfet_01v8
+ xmcmla.msky130_fd_pr__pfet_01v8_lvt xmcmlb.msky130_fd_pr__pfet_01v8_lvt
+ xmcaspa.msky130_fd_pr__pfet_01v8_lvt xmcaspb.msky130_fd_pr__pfet_01v8_lvt
+ xmcmt1.msky130_fd_pr__nfet_01v8 xmcmt2.msky130_fd_pr__nfet_01v8
+ xmcm1.msky130_fd_pr__nfet_01v8_lvt xmcm2.msky130_fd_pr__nfet_01v8_lvt
+ xmcm3.msky130_fd_pr__nfet_01v8_lvt xmcm4.msky130_fd_pr__nfet_01v8_lvt
  let margin = (abs(@m.xdut.{$dev}[vds]) - abs(@m.xdut.{$dev}[vdsat])) * 1e3
  echo "$dev: vds - vdsat $&margin mV"
  if margin < sat_margin_mv
    let sat_margin_mv = margin
  end
end
print sat_margin_mv

* closed-loop common-mode impedance
ac dec 20 10 1g
let zclosed = (v(outp) + v(outn)) / 2

* open-loop impedance with the CMFB diode node held in AC
alter cbreak 1
ac dec 20 10 1g
let zopen = (v(outp) + v(outn)) / 2

* return ratio from Blackman's impedance relation
let t = zopen / ac1.zclosed - 1
wrdata ota1_cm.txt t
let t_dc_db = db(t[0])
print t_dc_db

* wake from power-down with the summing nodes tied to VCMI through 2 kOhm, as in reset
* The figure is the last time after release that VCMI or the output common mode is
* 10 mV or more away from its mean over the last 2 us.
alter cbreak 1e-30
alter rinp 2k
alter rinn 2k
let vdd_value = op1.v(vdd)
alter @vpd[dc] = $&vdd_value
alter @vpd[pwl] = [ 0 $&vdd_value 1u $&vdd_value 1.002u 0 ]
tran 5n 20u
let out_cm = (v(outp) + v(outn)) / 2
meas tran cm_final avg out_cm from=18u to=20u
meas tran vcmi_final avg v(vcmi) from=18u to=20u
let cm_error = abs(out_cm - cm_final)
let vcmi_error = abs(v(vcmi) - vcmi_final)
meas tran t_cm when cm_error=10m fall=last
meas tran t_vcmi when vcmi_error=10m fall=last
let t_wake_us = (max(t_cm, t_vcmi) - 1u) * 1e6
print t_wake_us
.endc
.end
