* refcore: bipolar core, followers and lambda divider

.subckt refcore VDD VSS PD IBREF VBEH VBEL T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 EH EL
xcore VDD VSS PD IBREF VBEH VBEL XH XH XL XL T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 EH EL refcore_open
.ends refcore

* refcore with each follower loop open at the gate of M2
* The stability bench drives GH and GL through its probe. Every other
* instance ties them to XH and XL.
.subckt refcore_open VDD VSS PD IBREF VBEH VBEL XH GH XL GL T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 EH EL

* power-down complement
xmpipd PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnipd PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias diode and degenerated mirror
* The pfet_01v8 needs about 1.15 V of gate drive at 10 uA when cold, so
* degeneration is held to 0.1 V to leave the bias sink its 0.3 V.
xrpd VDD SPD VSS sky130_fd_pr__res_high_po_0p35 l=9.75
xmpd IBREF IBREF SPD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmpoff IBREF PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* emitter sources, 28 uA each
* 28 uA lifts V_EB enough to hold VBEL above 0.2 V at fs 125 C, and it
* drives the 1x device into high injection, which sets the TC of dVBE at
* the top of the trim range (about 0.44 %/C at tt).
xrpe1 VDD SPE1 VSS sky130_fd_pr__res_high_po_0p35 l=3.482
xmpe1 EH IBREF SPE1 VDD sky130_fd_pr__pfet_01v8 w=112 l=1 ad=32.48 as=32.48 pd=224.6 ps=224.6
xrpe8 VDD SPE8 VSS sky130_fd_pr__res_high_po_0p35 l=3.482
xmpe8 EL IBREF SPE8 VDD sky130_fd_pr__pfet_01v8 w=112 l=1 ad=32.48 as=32.48 pd=224.6 ps=224.6

* common-centroid pnp array
* xq1 is the centre (1x), xq2 to xq9 surround it (8x)
xq1 VSS VSS EH sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2 VSS VSS EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xq3 VSS VSS EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xq4 VSS VSS EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xq5 VSS VSS EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xq6 VSS VSS EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xq7 VSS VSS EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xq8 VSS VSS EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xq9 VSS VSS EL sky130_fd_pr__pnp_05v5_W0p68L0p68

* emitter decoupling, 2 pF on the 1x emitter
* It holds EH while the C_PTAT charge pulls VBEH down through the gate
* capacitance of M1 and M3, so M3 keeps its pull-up drive. With the
* emitter's 1/gm it is a pole of 3.5 ns or less.
xceh EH VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* follower sources, 10 uA each
xrpfh VDD SPFH VSS sky130_fd_pr__res_high_po_0p35 l=9.75
xmpfh XH IBREF SPFH VDD sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrpfl VDD SPFL VSS sky130_fd_pr__res_high_po_0p35 l=9.75
xmpfl XL IBREF SPFL VDD sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* high follower cell
* M1 and M3 sit in a deep n-well p-well with the body on the output.
* M1 runs in moderate inversion at 0.07 uA/um. M1 and M3 together hang
* about 0.4 pF on the emitter.
xm1h XH EH VBEH VBEH sky130_fd_pr__nfet_01v8_lvt w=140 l=0.25 ad=40.6 as=40.6 pd=280.6 ps=280.6
* M3 carries the divider current and the pull-up after a DAC edge
xm3h D3H EH VBEH VBEH sky130_fd_pr__nfet_01v8_lvt w=260 l=0.25 ad=75.4 as=75.4 pd=520.6 ps=520.6
* Power-down cuts M3 from the supply, because the wide lvt device leaks
* several uA at 125 C even with its gate on the collapsed emitter.
xmch D3H PD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
* M2 at 20/0.5 stays saturated above 0.2 V at 60 uA and loads X lightly
xm2h VBEH GH VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmxh XH PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Miller capacitor, about 82 fF
* M1's drain and source fingers add about 24 fF from X to the output once
* extracted, so the two give about 0.1 pF. The size holds the whole
* capacitance on X with its extracted wiring near 144 fF, because the tail
* of VBEH at ss 125 C grows by about 4 uV for every fF taken off X.
* Smaller than the low cell's, because M3 already damps this output and a
* larger one leaves a slow tail on X at ss -40 C.
xcch VBEH XH sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2

* low follower cell
* M1 matches the high cell's, so V_GS cancels in VBEH - VBEL
xm1l XL EL VBEL VBEL sky130_fd_pr__nfet_01v8_lvt w=140 l=0.25 ad=40.6 as=40.6 pd=280.6 ps=280.6
* M3 sets the current of M2, whose gm damps the rising step on VBEL
xm3l D3L EL VBEL VBEL sky130_fd_pr__nfet_01v8_lvt w=250 l=0.25 ad=72.5 as=72.5 pd=500.6 ps=500.6
xmcl D3L PD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2l VBEL GL VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmxl XL PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Miller capacitor, about 0.27 pF, and with 32 fF of finger coupling about
* 0.3 pF, sized the same way (about 341 fF on X)
xccl VBEL XL sky130_fd_pr__cap_mim_m3_1 w=11.45 l=11.45

* lambda divider, about 15.4 kohm from VBEH
* Fifteen equal steps of 1/55 of VBEH, so the taps stay below 0.12 V
* and the selects can be NMOS alone.
xrd1 T1 VSS VSS sky130_fd_pr__res_high_po_5p73 l=4.55
xrd2 T2 T1 VSS sky130_fd_pr__res_high_po_5p73 l=4.55
xrd3 T3 T2 VSS sky130_fd_pr__res_high_po_5p73 l=4.55
xrd4 T4 T3 VSS sky130_fd_pr__res_high_po_5p73 l=4.55
xrd5 T5 T4 VSS sky130_fd_pr__res_high_po_5p73 l=4.55
xrd6 T6 T5 VSS sky130_fd_pr__res_high_po_5p73 l=4.55
xrd7 T7 T6 VSS sky130_fd_pr__res_high_po_5p73 l=4.55
xrd8 T8 T7 VSS sky130_fd_pr__res_high_po_5p73 l=4.55
xrd9 T9 T8 VSS sky130_fd_pr__res_high_po_5p73 l=4.55
xrd10 T10 T9 VSS sky130_fd_pr__res_high_po_5p73 l=4.55
xrd11 T11 T10 VSS sky130_fd_pr__res_high_po_5p73 l=4.55
xrd12 T12 T11 VSS sky130_fd_pr__res_high_po_5p73 l=4.55
xrd13 T13 T12 VSS sky130_fd_pr__res_high_po_5p73 l=4.55
xrd14 T14 T13 VSS sky130_fd_pr__res_high_po_5p73 l=4.55
xrd15 T15 T14 VSS sky130_fd_pr__res_high_po_5p73 l=4.55
* top of the string as eight units in series, as drawn, because each
* unit's contact heads add resistance that one long unit would not show
xrdt1 RT1 T15 VSS sky130_fd_pr__res_high_po_5p73 l=22.72
xrdt2 RT2 RT1 VSS sky130_fd_pr__res_high_po_5p73 l=22.72
xrdt3 RT3 RT2 VSS sky130_fd_pr__res_high_po_5p73 l=22.72
xrdt4 RT4 RT3 VSS sky130_fd_pr__res_high_po_5p73 l=22.72
xrdt5 RT5 RT4 VSS sky130_fd_pr__res_high_po_5p73 l=22.72
xrdt6 RT6 RT5 VSS sky130_fd_pr__res_high_po_5p73 l=22.72
xrdt7 RT7 RT6 VSS sky130_fd_pr__res_high_po_5p73 l=22.72
xrdt8 VBEH RT7 VSS sky130_fd_pr__res_high_po_5p73 l=22.72

.ends refcore_open
