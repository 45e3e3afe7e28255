* modulator: cdac, first and second integrators, comparator

.subckt modulator VDD VSS PD VSP VSN VBEH VBEL VCTP VCTN VCTZ IBOTA1 IBOTA2
+ RST RSTB CH CHB DAC DACB D DB PHI1 PHI1B PHI2 PHI2B STROBE CMP

* input network and first integrator
xcdac VDD VSS VSP VSN VBEH VBEL VCTP VCTN VCTZ sp sn vcm RST RSTB CH CHB DAC DACB cdac
xota1 VDD VSS PD IBOTA1 sp sn x1p x1n CH CHB vcm ota1

* C_INT, 30 pF across the outputs for Gm / C_INT near 2 pi 1.6 MHz
* Two antiparallel halves give both outputs the same bottom-plate load.
xcinta x1p x1n sky130_fd_pr__cap_mim_m3_1 w=86.6 l=86.6
xcintb x1n x1p sky130_fd_pr__cap_mim_m3_1 w=86.6 l=86.6

* C_INT reset, shorts x1 while RST is high
xmrstn x1p RST x1n VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrstp x1p RSTB x1n VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* second integrator and quantiser
xint2 VDD VSS PD IBOTA2 x1p x1n x2p x2n PHI1 PHI1B PHI2 PHI2B D DB RST RSTB int2
xcmp VDD VSS PD x2p x2n STROBE CMP comparator

.ends modulator
