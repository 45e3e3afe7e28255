* drivers: always-on enable, clock gate, header, clamps and switch drivers

.subckt drivers VDD VSS EN CLK VDDL CLKG ARSTN
+ LPDB LRSTB LCH LDAC LBIT LPHI1 LPHI2 LSTB LDSTB LREADY
+ PD PDB RST RSTB CH CHB DAC DACB D DB PHI1 PHI1B PHI2 PHI2B STROBE
+ DOUT DSTB READY

* enable buffer
xenn EN VSS VSS VDD VDD ENN sky130_fd_sc_hd__inv_2
xen ENN VSS VSS VDD VDD ENI sky130_fd_sc_hd__inv_2

* logic supply header, on while EN = 1
* hvt for low leakage in power-down; 20 um keeps the drop near 10 mV at 30 uA
* at ss cold 1.62 V and charges 2 pF in about 10 ns
xmhdr VDDL ENN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* glitch-free clock gate
* CLK reaches only the NAND input, so nothing else toggles in power-down.
* GATE follows ENI after a delay cell, so a clipped first pulse of CLKI is
* latched out at EN rise. At EN fall a clipped last pulse can reach CLKG, but
* ARSTN falls with it and resets every flop.
xcgn CLK ENI VSS VSS VDD VDD CLKIN sky130_fd_sc_hd__nand2_1
xcgi CLKIN VSS VSS VDD VDD CLKI sky130_fd_sc_hd__inv_1
xcgd ENI VSS VSS VDD VDD ENG sky130_fd_sc_hd__clkdlybuf4s50_1
xcg CLKI ENG VSS VSS VDD VDD GCLK sky130_fd_sc_hd__dlclkp_1
xcgb GCLK VSS VSS VDD VDD CLKG sky130_fd_sc_hd__clkbuf_4

* reset synchroniser
xsy1 CLKG VDD ENI VSS VSS VDD VDD SY1 sky130_fd_sc_hd__dfrtp_1
xsy2 CLKG SY1 ENI VSS VSS VDD VDD SY2 sky130_fd_sc_hd__dfrtp_1
xarb SY2 VSS VSS VDD VDD ARSTN sky130_fd_sc_hd__buf_4
xclb SY2 VSS VSS VDD VDD CLAMPN sky130_fd_sc_hd__buf_2

* clamps
* A floating logic output meets a NAND input whose other input, CLAMPN,
* is low, so the NMOS stack is cut and no crowbar current flows. The
* inverting clamps give PD and RST their high state while CLAMPN is low.
xcpd LPDB CLAMPN VSS VSS VDD VDD PDC sky130_fd_sc_hd__nand2_1
xcrst LRSTB CLAMPN VSS VSS VDD VDD RSTC sky130_fd_sc_hd__nand2_1
xcch LCH CLAMPN VSS VSS VDD VDD CHC sky130_fd_sc_hd__nand2_1
xcdac LDAC CLAMPN VSS VSS VDD VDD DACC sky130_fd_sc_hd__nand2_1
xcbit LBIT CLAMPN VSS VSS VDD VDD BITC sky130_fd_sc_hd__nand2_1
xcph1 LPHI1 CLAMPN VSS VSS VDD VDD PH1C sky130_fd_sc_hd__and2_1
xcph2 LPHI2 CLAMPN VSS VSS VDD VDD PH2C sky130_fd_sc_hd__and2_1
xcstb LSTB CLAMPN VSS VSS VDD VDD STBC sky130_fd_sc_hd__nand2_1
xcdst LDSTB CLAMPN VSS VSS VDD VDD DSTC sky130_fd_sc_hd__and2_1
xcrdy LREADY CLAMPN VSS VSS VDD VDD RDYC sky130_fd_sc_hd__and2_1

* switch drivers, each an inverter pair giving the complement then the true level
* The loads are 50 to 200 fF of switch gates and wire, so 4 um and 2 um
* edges stay near 1 ns at ss cold. Hand-drawn pairs keep the device count low.
* PDC and RSTC follow PD and RST, the other clamps invert, so the first
* stage gives each true or complement level as the polarity needs.
xmppdb PDB PDC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnpdb PDB PDC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmppd PD PDB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnpd PD PDB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmprstb RSTB RSTC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnrstb RSTB RSTC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmprst RST RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnrst RST RSTB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpchb CH CHC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnchb CH CHC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpch CHB CH VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnch CHB CH VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpdacb DAC DACC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmndacb DAC DACC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpdac DACB DAC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmndac DACB DAC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpbitb D BITC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnbitb D BITC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpbit DB D VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnbit DB D VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpstbb STROBE STBC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnstbb STROBE STBC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpstb STBB STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnstb STBB STROBE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* macro outputs
xbdout D VSS VSS VDD VDD DOUT sky130_fd_sc_hd__buf_2
xbdstb DSTC VSS VSS VDD VDD DSTB sky130_fd_sc_hd__buf_2
xbrdy RDYC VSS VSS VDD VDD READY sky130_fd_sc_hd__buf_2

* non-overlapping phases
* Each phase waits for the other's output to fall and pass a chain of four
* long-channel inverters, which sets the gap at ff_hot.
xph1n PH1C VSS VSS VDD VDD PH1N sky130_fd_sc_hd__inv_1
xph2n PH2C VSS VSS VDD VDD PH2N sky130_fd_sc_hd__inv_1
xph1g PH1N FB2 VSS VSS VDD VDD PH1G sky130_fd_sc_hd__nor2_1
xph2g PH2N FB1 VSS VSS VDD VDD PH2G sky130_fd_sc_hd__nor2_1
xmpph1b PHI1B PH1G VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnph1b PHI1B PH1G VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpph1 PHI1 PHI1B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnph1 PHI1 PHI1B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpph2b PHI2B PH2G VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnph2b PHI2B PH2G VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpph2 PHI2 PHI2B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnph2 PHI2 PHI2B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* feedback delays
xmpf1a F1A PHI1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmnf1a F1A PHI1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpf1b F1B F1A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmnf1b F1B F1A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpf1c F1C F1B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmnf1c F1C F1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpf1d FB1 F1C VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmnf1d FB1 F1C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpf2a F2A PHI2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmnf2a F2A PHI2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpf2b F2B F2A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmnf2b F2B F2A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpf2c F2C F2B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmnf2c F2C F2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpf2d FB2 F2C VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmnf2d FB2 F2C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends drivers
