* comparator: StrongARM latch and NAND SR latch

.subckt comparator VDD VSS PD INP INN STROBE OUT

* tail switch
xm0 TAIL STROBE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair: lvt for the 0.8 V input common mode at ss cold
* 4 x 0.5 um gives an offset sigma of a few mV, which the loop suppresses
xm1 P INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 Q INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled pair
* the NMOS pair between inputs and outputs also screens the inputs from kickback
xm3 ON OP P VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 OP ON Q VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5 ON OP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6 OP ON VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge while STROBE is low
xm7 ON STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm8 OP STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm9 P STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm10 Q STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* output buffers
* The first inverter switches near 0.5 V, so the common-mode dip of both
* outputs before regeneration never reaches the latch. The PMOS from here
* on are hvt to keep the power-down leakage low.
xmb1p ONI ON VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmb1n ONI ON VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.3 ps=3.3
xmb2p SETB ONI S3 VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.7 ps=3.7
xmb2q S3 VSS VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.7 ps=3.7
xmb2n SETB ONI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmb3p OPI OP VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmb3n OPI OP VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.3 ps=3.3
xmb4p RESETB OPI S4 VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.7 ps=3.7
xmb4q S4 PD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.7 ps=3.7
xmb4n RESETB OPI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* power-down state
* PD pulls RESETB low, so the latch rests with QH low. Left with SETB and
* RESETB both high, the symmetric latch settles at its metastable point and
* draws about 200 uA at ff 125 C. xmb2q matches the series device on SETB.
xmb4d RESETB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SR latch: SETB low (INP > INN) sets QH
xs1pa QH SETB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs1pb QH QL VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs1na QH SETB S1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs1nb S1 QL VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs2pa QL RESETB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs2pb QL QH VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs2na QL RESETB S2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs2nb S2 QH VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* output driver, with a matching gate load on QL
xmo1p QHB QH VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmo1n QHB QH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmo2p OUT QHB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.7 ps=3.7
xmo2n OUT QHB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmqd QLD QL VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmqdn QLD QL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends comparator
