* refcore: bipolar core, followers and lambda divider

.subckt refcore VDD VSS PD IBREF VBEH VBEL T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 EH EL
xcore VDD VSS PD IBREF VBEH VBEL XH XH XL XL T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 EH EL refcore_open
.ends refcore

* refcore with each follower loop open at the gate of M2
* The stability bench drives GH and GL through its probe. Every other
* instance ties them to XH and XL.
.subckt refcore_open VDD VSS PD IBREF VBEH VBEL XH GH XL GL T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 EH EL

* power-down complement
xmpipd PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnipd PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias diode and degenerated mirror
* The diode takes 5 uA from bias at the current density of the sources.
* The pfet_01v8 needs about 1.15 V of gate drive there when cold, so
* degeneration is held to 0.1 V to leave the bias sink its 0.3 V. Every
* degeneration resistor is 1.41 um wide, because the mismatch of the
* emitter and follower sources moves VBEH - VBEL, and 0.35 um strips add
* about 0.8 mV of sigma to it.
xrpd VDD SPD VSS sky130_fd_pr__res_high_po_1p41 l=93
xmpd IBREF IBREF SPD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpoff IBREF PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* emitter sources, 11 uA each
* 1.25 uA a 1x unit. High injection there bends dVBE upwards when hot and
* cancels most of the downward bend of the kit's emission coefficient,
* which sets the copper tracking at the best code (doc/notes/refcore-dvbe.md).
xrpe1 VDD SPE1 VSS sky130_fd_pr__res_high_po_1p41 l=40.42
xmpe1 EH IBREF SPE1 VDD sky130_fd_pr__pfet_01v8 w=45 l=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xrpe8 VDD SPE8 VSS sky130_fd_pr__res_high_po_1p41 l=40.42
xmpe8 EL IBREF SPE8 VDD sky130_fd_pr__pfet_01v8 w=45 l=1 ad=13.05 as=13.05 pd=90.58 ps=90.58

* pnp array, 9 units on EH and 72 on EL
* Drawn common-centroid: the 1x units fill the centre 3x3 of a 9x9 array.
xqh1 VSS T0 EH sky130_fd_pr__pnp_05v5_W0p68L0p68
xqh2 VSS T0 EH sky130_fd_pr__pnp_05v5_W0p68L0p68
xqh3 VSS T0 EH sky130_fd_pr__pnp_05v5_W0p68L0p68
xqh4 VSS T0 EH sky130_fd_pr__pnp_05v5_W0p68L0p68
xqh5 VSS T0 EH sky130_fd_pr__pnp_05v5_W0p68L0p68
xqh6 VSS T0 EH sky130_fd_pr__pnp_05v5_W0p68L0p68
xqh7 VSS T0 EH sky130_fd_pr__pnp_05v5_W0p68L0p68
xqh8 VSS T0 EH sky130_fd_pr__pnp_05v5_W0p68L0p68
xqh9 VSS T0 EH sky130_fd_pr__pnp_05v5_W0p68L0p68
xql1 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql2 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql3 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql4 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql5 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql6 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql7 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql8 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql9 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql10 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql11 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql12 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql13 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql14 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql15 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql16 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql17 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql18 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql19 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql20 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql21 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql22 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql23 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql24 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql25 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql26 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql27 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql28 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql29 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql30 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql31 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql32 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql33 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql34 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql35 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql36 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql37 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql38 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql39 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql40 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql41 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql42 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql43 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql44 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql45 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql46 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql47 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql48 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql49 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql50 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql51 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql52 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql53 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql54 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql55 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql56 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql57 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql58 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql59 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql60 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql61 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql62 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql63 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql64 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql65 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql66 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql67 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql68 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql69 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql70 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql71 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68
xql72 VSS T0 EL sky130_fd_pr__pnp_05v5_W0p68L0p68

* dummy ring around the array, 40 units
* Their emitters sit on the base, so they stay off. They are listed because
* LVS keeps a device whose terminals are not all on one net.
xqd1 VSS T0 T0 sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd2 VSS T0 T0 sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd3 VSS T0 T0 sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd4 VSS T0 T0 sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd5 VSS T0 T0 sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd6 VSS T0 T0 sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd7 VSS T0 T0 sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd8 VSS T0 T0 sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd9 VSS T0 T0 sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd10 VSS T0 T0 sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd11 VSS T0 T0 sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd12 VSS T0 T0 sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd13 VSS T0 T0 sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd14 VSS T0 T0 sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd15 VSS T0 T0 sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd16 VSS T0 T0 sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd17 VSS T0 T0 sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd18 VSS T0 T0 sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd19 VSS T0 T0 sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd20 VSS T0 T0 sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd21 VSS T0 T0 sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd22 VSS T0 T0 sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd23 VSS T0 T0 sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd24 VSS T0 T0 sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd25 VSS T0 T0 sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd26 VSS T0 T0 sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd27 VSS T0 T0 sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd28 VSS T0 T0 sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd29 VSS T0 T0 sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd30 VSS T0 T0 sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd31 VSS T0 T0 sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd32 VSS T0 T0 sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd33 VSS T0 T0 sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd34 VSS T0 T0 sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd35 VSS T0 T0 sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd36 VSS T0 T0 sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd37 VSS T0 T0 sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd38 VSS T0 T0 sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd39 VSS T0 T0 sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd40 VSS T0 T0 sky130_fd_pr__pnp_05v5_W0p68L0p68

* emitter decoupling, about 3.6 pF on each emitter
* The emitter sits on about 3 kohm, and M1 and M3 couple about 0.5 pF of
* gate to it from the output, so each DAC edge kicks the emitter, which
* recovers with that resistance and this capacitor. A larger capacitor
* leaves EL's recovery unfinished 40 ns after the edge at code 127 and
* ss 125 C; a smaller one lets the kick grow, and VBEH rings longer at
* code 0 and ss -40 C.
* Returned to T0, so that a move of T0 does not have to charge them.
xceh EH T0 sky130_fd_pr__cap_mim_m3_1 w=42 l=42
xcel EL T0 sky130_fd_pr__cap_mim_m3_1 w=42 l=42

* base lift, about 0.1 V
* The n-well bases of the whole array sit on T0, the foot of the divider.
* The lift raises VBEH and VBEL into their window without a wide M1, whose
* gate would load the emitters, and it cancels in V_REF because every CTAT
* plate toggles between two taps of the divider. T0 takes the two divider
* currents, which the followers would otherwise sink to VSS, and this
* source's current, into 1.1 kohm. The low resistance keeps
* T0 quick to settle after a DAC edge, which dac_step needs at ss 125 C.
xrpb VDD SPB VSS sky130_fd_pr__res_high_po_1p41 l=9.5
xmpb T0 IBREF SPB VDD sky130_fd_pr__pfet_01v8 w=285 l=1 ad=82.65 as=82.65 pd=570.58 ps=570.58
xrbl T0 VSS VSS sky130_fd_pr__res_high_po_5p73 l=19.5

* follower sources, 26 uA each
* The source current recharges X after M1 has pulled it down on a DAC edge.
* At 20 uA VBEH still rang 40 ns after the edge at code 0 and ss 125 C.
xrpfh VDD SPFH VSS sky130_fd_pr__res_high_po_1p41 l=18.49
xmpfh XH IBREF SPFH VDD sky130_fd_pr__pfet_01v8 w=104 l=1 ad=30.16 as=30.16 pd=208.58 ps=208.58
xrpfl VDD SPFL VSS sky130_fd_pr__res_high_po_1p41 l=18.49
xmpfl XL IBREF SPFL VDD sky130_fd_pr__pfet_01v8 w=104 l=1 ad=30.16 as=30.16 pd=208.58 ps=208.58

* follower cells, identical
* M1 and M3 sit in one deep n-well island with the body on the output.
* M1 runs in moderate inversion at 0.14 uA/um, widened with its source so
* that V_GS and the window stay. M3 pulls the output up after
* a DAC edge. Power-down cuts M3 from the supply, because the wide lvt
* device leaks at 125 C.
xm1h XH EH VBEH VBEH sky130_fd_pr__nfet_01v8_lvt w=182 l=0.25 ad=52.78 as=52.78 pd=364.58 ps=364.58
xm3h D3H EH VBEH VBEH sky130_fd_pr__nfet_01v8_lvt w=200 l=0.25 ad=58 as=58 pd=400.6 ps=400.6
xmch D3H PD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2h VBEH GH VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmxh XH PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcch VBEH XH sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xm1l XL EL VBEL VBEL sky130_fd_pr__nfet_01v8_lvt w=182 l=0.25 ad=52.78 as=52.78 pd=364.58 ps=364.58
xm3l D3L EL VBEL VBEL sky130_fd_pr__nfet_01v8_lvt w=200 l=0.25 ad=58 as=58 pd=400.6 ps=400.6
xmcl D3L PD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2l VBEL GL VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmxl XL PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xccl VBEL XL sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* lambda divider, about 12 kohm from VBEH to T0
* Fifteen equal steps of 1/55 of VBEH - T0, so the taps stay within 0.12 V
* of T0 and the selects can be NMOS alone.
xrd1 T1 T0 VSS sky130_fd_pr__res_high_po_5p73 l=3.41
xrd2 T2 T1 VSS sky130_fd_pr__res_high_po_5p73 l=3.41
xrd3 T3 T2 VSS sky130_fd_pr__res_high_po_5p73 l=3.41
xrd4 T4 T3 VSS sky130_fd_pr__res_high_po_5p73 l=3.41
xrd5 T5 T4 VSS sky130_fd_pr__res_high_po_5p73 l=3.41
xrd6 T6 T5 VSS sky130_fd_pr__res_high_po_5p73 l=3.41
xrd7 T7 T6 VSS sky130_fd_pr__res_high_po_5p73 l=3.41
xrd8 T8 T7 VSS sky130_fd_pr__res_high_po_5p73 l=3.41
xrd9 T9 T8 VSS sky130_fd_pr__res_high_po_5p73 l=3.41
xrd10 T10 T9 VSS sky130_fd_pr__res_high_po_5p73 l=3.41
xrd11 T11 T10 VSS sky130_fd_pr__res_high_po_5p73 l=3.41
xrd12 T12 T11 VSS sky130_fd_pr__res_high_po_5p73 l=3.41
xrd13 T13 T12 VSS sky130_fd_pr__res_high_po_5p73 l=3.41
xrd14 T14 T13 VSS sky130_fd_pr__res_high_po_5p73 l=3.41
xrd15 T15 T14 VSS sky130_fd_pr__res_high_po_5p73 l=3.41
* top of the string as eight units in series, as drawn, because each
* unit's contact heads add resistance that one long unit would not show
xrdt1 RT1 T15 VSS sky130_fd_pr__res_high_po_5p73 l=17.04
xrdt2 RT2 RT1 VSS sky130_fd_pr__res_high_po_5p73 l=17.04
xrdt3 RT3 RT2 VSS sky130_fd_pr__res_high_po_5p73 l=17.04
xrdt4 RT4 RT3 VSS sky130_fd_pr__res_high_po_5p73 l=17.04
xrdt5 RT5 RT4 VSS sky130_fd_pr__res_high_po_5p73 l=17.04
xrdt6 RT6 RT5 VSS sky130_fd_pr__res_high_po_5p73 l=17.04
xrdt7 RT7 RT6 VSS sky130_fd_pr__res_high_po_5p73 l=17.04
xrdt8 VBEH RT7 VSS sky130_fd_pr__res_high_po_5p73 l=17.04

* dummy load on VBEL
* It draws the divider's current from the low follower at 27 C, so both M2
* carry nearly the same current.
xrl1 RL1 T0 VSS sky130_fd_pr__res_high_po_5p73 l=3.41
xrl2 RL2 RL1 VSS sky130_fd_pr__res_high_po_5p73 l=3.41
xrl3 RL3 RL2 VSS sky130_fd_pr__res_high_po_5p73 l=3.41
xrl4 RL4 RL3 VSS sky130_fd_pr__res_high_po_5p73 l=3.41
xrl5 RL5 RL4 VSS sky130_fd_pr__res_high_po_5p73 l=3.41
xrl6 RL6 RL5 VSS sky130_fd_pr__res_high_po_5p73 l=3.41
xrl7 RL7 RL6 VSS sky130_fd_pr__res_high_po_5p73 l=3.41
xrl8 RL8 RL7 VSS sky130_fd_pr__res_high_po_5p73 l=17.04
xrl9 RL9 RL8 VSS sky130_fd_pr__res_high_po_5p73 l=17.04
xrl10 RL10 RL9 VSS sky130_fd_pr__res_high_po_5p73 l=17.04
xrl11 RL11 RL10 VSS sky130_fd_pr__res_high_po_5p73 l=17.04
xrl12 RL12 RL11 VSS sky130_fd_pr__res_high_po_5p73 l=17.04
xrl13 RL13 RL12 VSS sky130_fd_pr__res_high_po_5p73 l=17.04
xrl14 RL14 RL13 VSS sky130_fd_pr__res_high_po_5p73 l=17.04
xrl15 VBEL RL14 VSS sky130_fd_pr__res_high_po_5p73 l=17.04

.ends refcore_open
