* cdac: reference and input capacitor network

.subckt cdac VDD VSS VSP VSN VBEH VBEL VCTP VCTN VCTZ SP SN VCM RST RSTB CH CHB DAC DACB

* capacitors, top plate (c1) on the summing node
* cap_mim_m3_1 is 2 fF/um2 on (w+0.15)(l+0.15)
xcinp BINP SP sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xcinn BINN SN sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xcptp BPTP SP sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
xcptn BPTN SN sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
xccp BCTP SP sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08
xccn BCTN SN sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08
xcfp BFTP SP sky130_fd_pr__cap_mim_m3_1 w=4.53 l=4.53
xcfn BFTN SN sky130_fd_pr__cap_mim_m3_1 w=4.53 l=4.53

* input chopper
* Series pairs pass VSP only while RST = 0, so RST overrides CH. Each
* series device is twice the width of a single switch, so both paths
* load C_IN with about 100 ohm.
xmip1 BINP RSTB IP1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmip2 IP1 CHB VSP VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmin1 BINP RST VSN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmin2 BINP CH VSN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmjp1 BINN RSTB JP1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmjp2 JP1 CH VSP VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmjn1 BINN RST VSN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmjn2 BINN CHB VSN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PTAT plates, SP side
* 6 um single and 12 um series: about 150 ohm with 4 pF keeps the plate
* well inside the follower's own settling, while the injected charge stays
* small against the 54 mV step
xmpl1 BPTP RST VBEL VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpl2 BPTP DAC VBEL VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmph1 BPTP RSTB PH1 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmph2 PH1 DACB VBEH VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* PTAT plates, SN side
xmql1 BPTN RST VBEL VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmql2 BPTN DACB VBEL VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmqh1 BPTN RSTB QH1 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmqh2 QH1 DAC VBEH VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* coarse CTAT plates
* The CTAT caps take their tap while C_PTAT sits on VBEL, so the CTAT term
* is subtracted from 2 (VBEH - VBEL). Their other position is VCTZ (tap 1),
* not VSS, so the divider's lift cancels and the lowest codes give a small
* negative lambda, which the trim range needs at its low end under mismatch.
* 350 fF needs 2 um (4 um in series) for sub-ns settling.
xmcp1 BCTP RSTB CP1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcp2 CP1 DAC VCTP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcp3 BCTP RST VCTZ VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcp4 BCTP DACB VCTZ VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcn1 BCTN RSTB CN1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcn2 CN1 DACB VCTP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcn3 BCTN RST VCTZ VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcn4 BCTN DAC VCTZ VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fine CTAT plates, same polarity as the coarse ones
* One eighth of the coarse cap, so eight fine steps span one coarse step.
* Minimum switches.
xmfp1 BFTP RSTB FP1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmfp2 FP1 DAC VCTN VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmfp3 BFTP RST VCTZ VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmfp4 BFTP DACB VCTZ VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmfn1 BFTN RSTB FN1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmfn2 FN1 DACB VCTN VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmfn3 BFTN RST VCTZ VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmfn4 BFTN DAC VCTZ VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* summing-node reset to VCM
* Small gates keep the injected charge on the floating nodes low. About
* 5 kohm resets 7 pF in well under the microseconds that RST is held.
xmrsp SP RST VCM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmrspp SP RSTB VCM VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmrsn SN RST VCM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmrsnp SN RSTB VCM VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

.ends cdac
