* int2: switched-capacitor second integrator

* The sampling network floats in common mode. On PHI1 the right plates of
* both sampling caps are tied together, and on PHI2 their left plates are.
* Only the differential charge reaches the summing nodes, so int2 needs no
* common-mode reference and ignores the common mode of x1. RST closes the
* PHI2 path as well, so that reset sets the charge of every floating node.

.subckt int2 VDD VSS PD IBOTA2 X1P X1N X2P X2N PHI1 PHI1B PHI2 PHI2B D DB RST RSTB

* amplifier
xota VDD VSS PD IBOTA2 SP SN X2P X2N ota2

* integrating caps, 4 units of 10 x 10 um (824 fF at tt)
* SP faces X2N and SN faces X2P, which closes the loop with negative feedback
xci1 SP X2N sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci2 SP X2N sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci3 SP X2N sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci4 SP X2N sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci5 SN X2P sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci6 SN X2P sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci7 SN X2P sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci8 SN X2P sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* sampling caps, one unit each, Cs/Ci = 0.25
xcsp AP BP sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcsn AN BN sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* rail DAC caps, 6.1 fF each: 2 Cd VDD / Ci = 26.8 mV at 1.8 V
xcdpa BP DPA sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xcdpb BP DPB sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xcdna BN DNA sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xcdnb BN DNB sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6

* phi1: left plates on x1, right plates tied
* x1 sits near 0.85 V, so every switch is a transmission gate
* lvt NMOS of 0.5 um length, because at ss cold 1.62 V the short lvt and the
* standard devices are nearly off near 0.9 V
xs1pn X1P PHI1 AP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1pp X1P PHI1B AP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1nn X1N PHI1 AN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1np X1N PHI1B AN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1bn BP PHI1 BN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1bp BP PHI1B BN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* phi2: left plates tied, right plates crossed onto the summing nodes
* the crossing makes the transfer non-inverting
xs2an AP PHI2 AN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2ap AP PHI2B AN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2pn BP PHI2 SN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2pp BP PHI2B SN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2nn BN PHI2 SP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2np BN PHI2B SP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset: short the integrating caps and close the phi2 path
xrpn BP RST SN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrpp BP RSTB SN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrnn BN RST SP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrnp BN RSTB SP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrcpn SP RST X2N VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrcpp SP RSTB X2N VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrcnn SN RST X2P VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrcnp SN RSTB X2P VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* delay the DAC enable behind PHI1
* The DAC plates must move only after the phi1 switches have opened,
* otherwise the tied right plates share the DAC charge between the sides.
* Two long-channel inverters give about 0.5 ns, well inside the 2 ns gap.
xdl1p DLY1 PHI1B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdl1n DLY1 PHI1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdl2p DEN DLY1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdl2n DEN DLY1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* DAC plate drivers
* PHI1: DPA and DNA high, DPB and DNB low
* otherwise D = 1 puts both P plates high and both N plates low, D = 0 the reverse
xdpa VDD VSS DEN DB DPA int2_nand
xdpb VDD VSS DEN D DPB int2_and
xdna VDD VSS DEN D DNA int2_nand
xdnb VDD VSS DEN DB DNB int2_and

.ends int2

* minimum gates for the DAC plates (6 fF loads)
.subckt int2_nand VDD VSS A B Y
xmpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmna Y A MID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnb MID B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends int2_nand

.subckt int2_and VDD VSS A B Y
xnand VDD VSS A B YB int2_nand
xmp Y YB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn Y YB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends int2_and
