* ota2: fully differential current-mirror OTA

.subckt ota2 VDD VSS PD IBOTA2 INP INN OUTP OUTN
xcore VDD VSS PD IBOTA2 INP INN OUTP OUTN NB VCM CMP ota2_core
xcmfb VDD VSS NB VCM OUTP OUTN CMP ota2_cmfb
.ends ota2

* The common-mode sense is a separate subcircuit, so that ota2_stab can
* break the common-mode loop at the sense gates.
.subckt ota2_core VDD VSS PD IBOTA2 INP INN OUTP OUTN NB VCM CMP

* power-down complement
* the port list carries PD alone, so the complement is made here
xmpinv PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmninv PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bias: 10 uA from IBOTA2 into the PMOS diode
* wide so that the diode drop leaves headroom at ss cold 1.62 V
xmbp IBOTA2 IBOTA2 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 2.5 uA (1:4) into the NMOS bias diode
* wide, so that the tail keeps 0.3 V of margin over its saturation voltage
xmbn NB IBOTA2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnb NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 2.5 uA (1:4) into the common-mode reference diode
* VCM near 0.8 V: above the pair's VGS plus the tail's saturation, and low
* enough for int2's switches at ss cold
xmbv VCM IBOTA2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnv VCM VCM VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail: 10 uA, four unit copies of the bias diode
* The summing nodes float, so their common mode follows the outputs through
* Ci. The tail must stay saturated to keep that path's gain well below one.
xmt1 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt2 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt3 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt4 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair: lvt, wide and 1 um long for the lowest VGS at 5 uA, which
* leaves the tail saturated at ss cold with VCM near 0.8 V
xm1 DP INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2 DN INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* diode loads, 5 uA each
xm3 DP DP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm4 DN DN VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* output mirrors, 0.8 of the load current (4 uA)
* INP up raises the current in DP, so DP's mirror drives OUTP
xm5 OUTP DP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm6 OUTN DN VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* fixed pull-up, 0.5 uA each
* Reset ties the inputs to the outputs, so with the pair off the outputs
* would have no pull-up left. This small current removes that low state.
xm9 OUTP IBOTA2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=1 ad=0.23 as=0.23 pd=2.18 ps=2.18
xm10 OUTN IBOTA2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=1 ad=0.23 as=0.23 pd=2.18 ps=2.18

* output sinks, 4.5 uA each, set by the common-mode loop
xm7 OUTP CMN VSS VSS sky130_fd_pr__nfet_01v8 w=3.6 l=1 ad=1.04 as=1.04 pd=7.78 ps=7.78
xm8 OUTN CMN VSS VSS sky130_fd_pr__nfet_01v8 w=3.6 l=1 ad=1.04 as=1.04 pd=7.78 ps=7.78

* sense current folded onto the sink diode (1.25 uA at balance)
* a high output common mode raises CMP's current and so the sinks
xmcp CMP CMP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcf CMN CMP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcn CMN CMN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* common-mode compensation, Miller caps from the outputs onto the sink gate
* The sink gate is a common-mode node, so the differential loop sees only the load.
xccp OUTP CMN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xccn OUTN CMN sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* power-down clamps
xmpd1 IBOTA2 PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmpd2 CMP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmpd3 VCM PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmpd5 NB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmpd4 CMN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

.ends ota2_core

.subckt ota2_cmfb VDD VSS NB VCM SENP SENN CMP

* common-mode sense: two lvt pairs against VCM, 1.25 uA tails
* narrow and long, so that they stay linear over 0.2 V of differential swing
xmct1 CTA NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmct2 CTB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc1 CMP SENP CTA VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmc2 VDD VCM CTA VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmc3 CMP SENN CTB VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmc4 VDD VCM CTB VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58

.ends ota2_cmfb
