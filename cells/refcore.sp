* refcore: bipolar core, followers and lambda divider

.subckt refcore VDD VSS PD IBREF TC3 TC2 TC1 TC0 TF2 TF1 TF0 VBEH VBEL VCTP VCTN

* power-down complement
xmpipd PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmnipd PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bias diode and degenerated mirror
* The pfet_01v8 needs about 1.15 V of gate drive at 10 uA when cold, so
* degeneration is held to 0.1 V to leave the bias sink its 0.3 V.
xrpd VDD SPD VSS sky130_fd_pr__res_high_po_0p35 l=9.75
xmpd IBREF IBREF SPD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmpoff IBREF PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* emitter sources, 8 uA each
* 0.8 of the diode's width with 1.25 of its resistance
xrpe1 VDD SPE1 VSS sky130_fd_pr__res_high_po_0p35 l=12.45
xmpe1 EH IBREF SPE1 VDD sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrpe8 VDD SPE8 VSS sky130_fd_pr__res_high_po_0p35 l=12.45
xmpe8 EL IBREF SPE8 VDD sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* common-centroid pnp array
* xq1 is the centre (1x), xq2 to xq9 surround it (8x)
xq1 VSS VSS EH sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2 VSS VSS EL sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3 VSS VSS EL sky130_fd_pr__pnp_05v5_W3p40L3p40
xq4 VSS VSS EL sky130_fd_pr__pnp_05v5_W3p40L3p40
xq5 VSS VSS EL sky130_fd_pr__pnp_05v5_W3p40L3p40
xq6 VSS VSS EL sky130_fd_pr__pnp_05v5_W3p40L3p40
xq7 VSS VSS EL sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8 VSS VSS EL sky130_fd_pr__pnp_05v5_W3p40L3p40
xq9 VSS VSS EL sky130_fd_pr__pnp_05v5_W3p40L3p40

* follower sources, 14 uA each
* 1.4 of the diode's width with 0.71 of its resistance
xrpfh VDD SPFH VSS sky130_fd_pr__res_high_po_0p35 l=6.69
xmpfh XH IBREF SPFH VDD sky130_fd_pr__pfet_01v8 w=56 l=1 ad=16.24 as=16.24 pd=112.58 ps=112.58
xrpfl VDD SPFL VSS sky130_fd_pr__res_high_po_0p35 l=6.69
xmpfl XL IBREF SPFL VDD sky130_fd_pr__pfet_01v8 w=56 l=1 ad=16.24 as=16.24 pd=112.58 ps=112.58

* high follower cell
* M1 and M3 sit in a deep n-well p-well with the body on the output.
* M1 runs in weak inversion, because a low V_GS is what lifts VBEL
* toward the 0.2 V floor when slow and hot.
xm1h XH EH VBEH VBEH sky130_fd_pr__nfet_01v8_lvt w=448 l=0.5 ad=129.92 as=129.92 pd=896.58 ps=896.58
* M3 at 1.5x M1 carries the divider current, so M2 keeps about 10 uA
xm3h D3H EH VBEH VBEH sky130_fd_pr__nfet_01v8_lvt w=672 l=0.5 ad=194.88 as=194.88 pd=1344.58 ps=1344.58
* Power-down cuts M3 from the supply, because the wide lvt device leaks
* several uA at 125 C even with its gate on the collapsed emitter.
xmch D3H PD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
* M2 wide for a low saturation voltage at the bottom of the window
* and short for a small load on X
xm2h VBEH XH VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmxh XH PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* snubber on X, about 20 kohm and 0.5 pF
* It damps the loop's reaction to the spike that the C_PTAT charge leaves
* on the output before the charge reaches the reservoir.
xrsh XH SXH VSS sky130_fd_pr__res_high_po_0p35 l=20
xcsh VSS SXH sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* low follower cell
* M1 matches the high cell's, so V_GS cancels in VBEH - VBEL
xm1l XL EL VBEL VBEL sky130_fd_pr__nfet_01v8_lvt w=448 l=0.5 ad=129.92 as=129.92 pd=896.58 ps=896.58
* no divider on this side, so M3 is a quarter of M1
xm3l D3L EL VBEL VBEL sky130_fd_pr__nfet_01v8_lvt w=112 l=0.5 ad=32.48 as=32.48 pd=224.58 ps=224.58
xmcl D3L PD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2l VBEL XL VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmxl XL PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* snubber on X
xrsl XL SXL VSS sky130_fd_pr__res_high_po_0p35 l=20
xcsl VSS SXL sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* lambda divider, 15 kohm from VBEH
* Fine steps are 198 ohm. Coarse steps are two fine steps at the low end
* and 1.75 at the high end, where the TC changes faster with lambda.
xrs1 T1 VSS VSS sky130_fd_pr__res_high_po_5p73 l=2.21
xrs2 T2 T1 VSS sky130_fd_pr__res_high_po_5p73 l=2.21
xrs3 T3 T2 VSS sky130_fd_pr__res_high_po_5p73 l=2.21
xrs4 T4 T3 VSS sky130_fd_pr__res_high_po_5p73 l=2.21
xrs5 T5 T4 VSS sky130_fd_pr__res_high_po_5p73 l=2.21
xrs6 T6 T5 VSS sky130_fd_pr__res_high_po_5p73 l=2.21
xrs7 T7 T6 VSS sky130_fd_pr__res_high_po_5p73 l=2.21
xrs8 T8 T7 VSS sky130_fd_pr__res_high_po_5p73 l=2.21
xrs9 T9 T8 VSS sky130_fd_pr__res_high_po_5p73 l=5.70
xrs10 T10 T9 VSS sky130_fd_pr__res_high_po_5p73 l=5.70
xrs11 T11 T10 VSS sky130_fd_pr__res_high_po_5p73 l=5.70
xrs12 T12 T11 VSS sky130_fd_pr__res_high_po_5p73 l=5.70
xrs13 T13 T12 VSS sky130_fd_pr__res_high_po_5p73 l=4.83
xrs14 T14 T13 VSS sky130_fd_pr__res_high_po_5p73 l=4.83
xrs15 T15 T14 VSS sky130_fd_pr__res_high_po_5p73 l=4.83
xrs16 T16 T15 VSS sky130_fd_pr__res_high_po_5p73 l=4.83
xrs17 T17 T16 VSS sky130_fd_pr__res_high_po_5p73 l=4.83
xrs18 T18 T17 VSS sky130_fd_pr__res_high_po_5p73 l=4.83
xrs19 T19 T18 VSS sky130_fd_pr__res_high_po_5p73 l=4.83
xrstop VBEH T19 VSS sky130_fd_pr__res_high_po_5p73 l=164.53

* trim complements
xmpitc3 TC3B TC3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmnitc3 TC3B TC3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpitc2 TC2B TC2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmnitc2 TC2B TC2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpitc1 TC1B TC1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmnitc1 TC1B TC1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpitc0 TC0B TC0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmnitc0 TC0B TC0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpitf2 TF2B TF2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmnitf2 TF2B TF2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpitf1 TF1B TF1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmnitf1 TF1B TF1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpitf0 TF0B TF0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmnitf0 TF0B TF0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* coarse select
* The taps sit below 0.2 V, so the NMOS of each gate carries the signal.
xmnc10a C1_0 TC0B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc10a C1_0 TC0 VSS VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnc10b C1_0 TC0 T2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc10b C1_0 TC0B T2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnc11a C1_1 TC0B T4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc11a C1_1 TC0 T4 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnc11b C1_1 TC0 T6 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc11b C1_1 TC0B T6 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnc12a C1_2 TC0B T8 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc12a C1_2 TC0 T8 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnc12b C1_2 TC0 T9 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc12b C1_2 TC0B T9 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnc13a C1_3 TC0B T10 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc13a C1_3 TC0 T10 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnc13b C1_3 TC0 T11 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc13b C1_3 TC0B T11 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnc14a C1_4 TC0B T12 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc14a C1_4 TC0 T12 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnc14b C1_4 TC0 T13 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc14b C1_4 TC0B T13 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnc15a C1_5 TC0B T14 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc15a C1_5 TC0 T14 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnc15b C1_5 TC0 T15 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc15b C1_5 TC0B T15 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnc16a C1_6 TC0B T16 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc16a C1_6 TC0 T16 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnc16b C1_6 TC0 T17 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc16b C1_6 TC0B T17 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnc17a C1_7 TC0B T18 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc17a C1_7 TC0 T18 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnc17b C1_7 TC0 T19 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc17b C1_7 TC0B T19 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnc20a C2_0 TC1B C1_0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc20a C2_0 TC1 C1_0 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnc20b C2_0 TC1 C1_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc20b C2_0 TC1B C1_1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnc21a C2_1 TC1B C1_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc21a C2_1 TC1 C1_2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnc21b C2_1 TC1 C1_3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc21b C2_1 TC1B C1_3 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnc22a C2_2 TC1B C1_4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc22a C2_2 TC1 C1_4 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnc22b C2_2 TC1 C1_5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc22b C2_2 TC1B C1_5 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnc23a C2_3 TC1B C1_6 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc23a C2_3 TC1 C1_6 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnc23b C2_3 TC1 C1_7 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc23b C2_3 TC1B C1_7 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnc30a C3_0 TC2B C2_0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc30a C3_0 TC2 C2_0 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnc30b C3_0 TC2 C2_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc30b C3_0 TC2B C2_1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnc31a C3_1 TC2B C2_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc31a C3_1 TC2 C2_2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnc31b C3_1 TC2 C2_3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc31b C3_1 TC2B C2_3 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnc40a VCTP TC3B C3_0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc40a VCTP TC3 C3_0 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnc40b VCTP TC3 C3_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc40b VCTP TC3B C3_1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* fine select
xmnf10a F1_0 TF0B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpf10a F1_0 TF0 VSS VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnf10b F1_0 TF0 T1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpf10b F1_0 TF0B T1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnf11a F1_1 TF0B T2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpf11a F1_1 TF0 T2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnf11b F1_1 TF0 T3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpf11b F1_1 TF0B T3 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnf12a F1_2 TF0B T4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpf12a F1_2 TF0 T4 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnf12b F1_2 TF0 T5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpf12b F1_2 TF0B T5 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnf13a F1_3 TF0B T6 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpf13a F1_3 TF0 T6 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnf13b F1_3 TF0 T7 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpf13b F1_3 TF0B T7 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnf20a F2_0 TF1B F1_0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpf20a F2_0 TF1 F1_0 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnf20b F2_0 TF1 F1_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpf20b F2_0 TF1B F1_1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnf21a F2_1 TF1B F1_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpf21a F2_1 TF1 F1_2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnf21b F2_1 TF1 F1_3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpf21b F2_1 TF1B F1_3 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnf30a VCTN TF2B F2_0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpf30a VCTN TF2 F2_0 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnf30b VCTN TF2 F2_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpf30b VCTN TF2B F2_1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output reservoirs, 40 pF each
* The C_PTAT charge settles on them at about 3 mV in place of the 40 mV
* step without them. The 0.9 kohm in series puts a zero near the loop's
* crossover, because the bare capacitor leaves the loop ringing.
xrrh VBEH RBH VSS sky130_fd_pr__res_high_po_5p73 l=14.6
xcrh VSS RBH sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=22
xrrl VBEL RBL VSS sky130_fd_pr__res_high_po_5p73 l=14.6
xcrl VSS RBL sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=22

.ends refcore
