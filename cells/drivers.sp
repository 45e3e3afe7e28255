* drivers: enable, clock gate, header, synchroniser, clamps and switch drivers

.subckt drivers VDD VSS EN CLK VDDL CLKG ARSTN
+ LPDB LRSTB LCH LDAC LBIT LPHI1 LPHI2 LSTB LDSTB LREADY
+ PD PDB RST RSTB CH CHB DAC DACB D DB PHI1 PHI1B PHI2 PHI2B STROBE
+ DOUT DSTB READY

* Every PMOS that stays biased in power-down is hvt. A standard pfet_01v8
* of 0.15 um length leaks about 150 nA per um at ff 125 C, the hvt device
* about 1 nA.

* enable buffer
xenn VDD VSS EN ENN drivers_inv_ao wp=0.84 wn=0.42
xen VDD VSS ENN ENI drivers_inv_ao wp=0.84 wn=0.42

* gated logic supply, on while EN = 1
* 40 um of hvt keeps the drop near 50 mV on the 0.4 mA peaks of the switch
* drivers at ss cold and leaks about 4 nA at ff 125 C
xmhdr VDDL ENN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
* local reservoir for the driver edges, about 1.9 pF
xcddl VDDL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* glitch-free clock gate
* CLK reaches only the NAND input, so nothing else toggles in power-down.
* GATE follows ENI after a delay, so a clipped first pulse of CLKI is
* latched out at EN rise. At EN fall a clipped last pulse can reach CLKG, but
* ARSTN falls with it and resets every flop.
xcgn VDD VSS CLK ENI CLKIN drivers_nand2_ao wp=0.84 wn=0.84
xcgi VDD VSS CLKIN CLKI drivers_inv_ao wp=0.84 wn=0.42
xcgd1 VDD VSS ENI ENGN drivers_inv_ao wp=0.42 wn=0.42 l=1
xcgd2 VDD VSS ENGN ENG drivers_inv_ao wp=0.42 wn=0.42 l=1
xcg CLKI ENG VSS VSS VDD VDD GCLK sky130_fd_sc_hd__dlclkp_1
xcgb1 VDD VSS GCLK CLKGN drivers_inv_ao wp=1 wn=0.5
xcgb2 VDD VSS CLKGN CLKG drivers_inv_ao wp=3 wn=1.5

* reset synchroniser
* The second stage takes the falling edge, so ARSTN is released half a
* period away from the rising edges that clock the logic.
xsy1 CLKG VDD ENI VSS VSS VDD VDD SY1 sky130_fd_sc_hd__dfrtp_1
xsy2 CLKG SY1 ENI VSS VSS VDD VDD SY2 sky130_fd_sc_hd__dfrtn_1
xarb1 VDD VSS SY2 ARSTNN drivers_inv_ao wp=0.84 wn=0.42
xarb2 VDD VSS ARSTNN ARSTN drivers_inv_ao wp=2 wn=1

* clamps on the always-on outputs
* A floating logic output meets a NAND input whose other input, ARSTN, is
* low, so the NMOS stack is cut and no crowbar current flows.
xcpd VDD VSS LPDB ARSTN PDC drivers_nand2_ao wp=0.42 wn=0.84
xcrst VDD VSS LRSTB ARSTN RSTC drivers_nand2_ao wp=0.42 wn=0.84
xcrdy VDD VSS LREADY ARSTN RDYN drivers_nand2_ao wp=0.42 wn=0.84

* pd, rst and READY drivers
* RST and RSTB load the cdac and int2 with about 150 fF each
xpdb VDD VSS PDC PDB drivers_inv_ao wp=0.84 wn=0.42
xpd VDD VSS PDB PD drivers_inv_ao wp=0.84 wn=0.42
xrstb VDD VSS RSTC RSTB drivers_inv_ao wp=2 wn=1
xrst VDD VSS RSTB RST drivers_inv_ao wp=2 wn=1
xrdy VDD VSS RDYN READY drivers_inv_ao wp=4 wn=2

* chopper and DAC drivers, break before make
xbch VDDL VSS LCH CH CHB drivers_bbm
xbdac VDDL VSS LDAC DAC DACB drivers_bbm

* bit, strobe and host outputs
* DOUT and DSTB drive 2 pF of host input
xbitb VDDL VSS LBIT DB drivers_inv wp=0.84 wn=0.42
xbit VDDL VSS DB D drivers_inv wp=0.84 wn=0.42
xdout VDDL VSS DB DOUT drivers_inv wp=4 wn=2
xstbb VDDL VSS LSTB STBN drivers_inv wp=0.84 wn=0.42
xstb VDDL VSS STBN STROBE drivers_inv wp=2 wn=1
xdstbb VDDL VSS LDSTB DSTBN drivers_inv wp=0.84 wn=0.42
xdstb VDDL VSS DSTBN DSTB drivers_inv wp=4 wn=2

* non-overlapping phases
* Each phase waits for the other's output to fall and pass a chain of two
* long-channel inverters, which sets the gap at ff_hot.
xph1n VDDL VSS LPHI1 PH1N drivers_inv wp=0.84 wn=0.42
xph2n VDDL VSS LPHI2 PH2N drivers_inv wp=0.84 wn=0.42
xph1g VDDL VSS PH1N FB2 PH1G drivers_nor2 wp=1.68 wn=0.42
xph2g VDDL VSS PH2N FB1 PH2G drivers_nor2 wp=1.68 wn=0.42
xph1b VDDL VSS PH1G PHI1B drivers_inv wp=2 wn=1
xph1 VDDL VSS PHI1B PHI1 drivers_inv wp=2 wn=1
xph2b VDDL VSS PH2G PHI2B drivers_inv wp=2 wn=1
xph2 VDDL VSS PHI2B PHI2 drivers_inv wp=2 wn=1
xf1a VDDL VSS PHI1 F1A drivers_inv wp=0.84 wn=0.42 l=2
xf1b VDDL VSS F1A FB1 drivers_inv wp=0.84 wn=0.42 l=2
xf2a VDDL VSS PHI2 F2A drivers_inv wp=0.84 wn=0.42 l=2
xf2b VDDL VSS F2A FB2 drivers_inv wp=0.84 wn=0.42 l=2

* power-down pull-downs
* With VDDL cut the gated drivers float. ENN holds every output that
* reaches an analog gate or the host at VSS.
xmpch CH ENN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpchb CHB ENN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpdac DAC ENN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpdacb DACB ENN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpd D ENN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpdb DB ENN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpph1 PHI1 ENN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpph1b PHI1B ENN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpph2 PHI2 ENN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpph2b PHI2B ENN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpstb STROBE ENN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpdout DOUT ENN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpdstb DSTB ENN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends drivers

* break-before-make pair
* Each side's NOR waits until the other side's output has fallen past the
* NOR's threshold (about 0.6 V with the weak series PMOS), so the cdac's
* switches on the two sides are never on together. The gap is the NOR and
* two inverter delays.
.subckt drivers_bbm VDD VSS IN OUT OUTB
xin VDD VSS IN INN drivers_inv wp=0.84 wn=0.42
xga VDD VSS INN OUTB GA drivers_nor2 wp=0.84 wn=0.42
xgb VDD VSS IN OUT GB drivers_nor2 wp=0.84 wn=0.42
xa1 VDD VSS GA GAN drivers_inv wp=1 wn=0.5
xa2 VDD VSS GAN OUT drivers_inv wp=4 wn=2
xb1 VDD VSS GB GBN drivers_inv wp=1 wn=0.5
xb2 VDD VSS GBN OUTB drivers_inv wp=4 wn=2
.ends drivers_bbm

* gates of the gated rail
.subckt drivers_inv VDD VSS A Y wp=0.84 wn=0.42 l=0.15
xmp Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xmn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends drivers_inv

.subckt drivers_nor2 VDD VSS A B Y wp=1.68 wn=0.42
xmpa M A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xmpb Y B M VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xmna Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xmnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends drivers_nor2

* always-on gates, hvt PMOS
.subckt drivers_inv_ao VDD VSS A Y wp=0.84 wn=0.42 l=0.15
xmp Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xmn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends drivers_inv_ao

.subckt drivers_nand2_ao VDD VSS A B Y wp=0.84 wn=0.84
xmpa Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xmpb Y B VDD VDD sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xmna Y A M VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xmnb M B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends drivers_nand2_ao
