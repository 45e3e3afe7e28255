* bias: beta multiplier with start-up and power-down

.subckt bias VDD VSS PD IBREF IBOTA1 IBOTA2

* power-down complement
xmpinv PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmninv PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* beta multiplier core, 5 uA a branch
* long channels keep the supply sensitivity low
xmp1 VPG VPG VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp2 VNG VPG VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* K = 8, so the resistor carries n*Vt*ln 8 in weak inversion
xmn1 VPG VNG NR VSS sky130_fd_pr__nfet_01v8 w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmn2 VNG VNG VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 18 um sets 10 uA a output at tt
xr1 NR VSS VSS sky130_fd_pr__res_high_po_0p35 l=18

* start-up, idle once VNG is up
* weak stacked pull-up, well below the sense current at every corner
xmpsu1 S1 PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpsu2 S2 PD S1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpsu3 S PD S2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* sense is a 2x copy of the unit diode, so it tracks the bias current
xmnsense S VNG VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmnstart VPG S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* power-down clamps
xmnpdg VNG PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnpds S PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmppdg VPG PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* outputs, 2x unit for 10 uA to each OTA and 1x for 5 uA to refcore
xmoref IBREF VNG VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmoota1 IBOTA1 VNG VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmoota2 IBOTA2 VNG VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

.ends bias
