# Block ports

Every leaf block is one subcircuit in cells/NAME.sp. The levels above them
(int2, modulator, ricochet) are in levels/ and are included by the testbenches.
Logic levels are VSS and VDD (1.62 to 1.98 V). A control pin named X has its
complement XB where a block needs both, so no block inverts its own controls
unless noted.

## bias

`.subckt bias VDD VSS PD IBREF IBOTA1 IBOTA2`

| Pin | Function |
|---|---|
| PD | 1 powers the block down: no output current, start-up idle |
| IBREF, IBOTA1, IBOTA2 | NMOS mirror drains, sinking 5 uA (IBREF) and 10 uA (IBOTA1, IBOTA2) at tt from a diode-connected PMOS in the receiving block; compliance down to 0.3 V |

## refcore

`.subckt refcore VDD VSS PD IBREF VBEH VBEL T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 EH EL`

| Pin | Function |
|---|---|
| IBREF | 5 uA bias sink from bias (refcore holds the PMOS diode) |
| VBEH, VBEL | follower outputs, V_EB1 - V_GS and V_EB8 - V_GS, 0.2 to 0.5 V |
| T1..T15 | taps of the divider from VBEH, T15 highest, each 1/55 of VBEH above the one below |
| EH, EL | emitters of the 1x and 8x sides, for probing only; the macro leaves them unconnected |

refcore is the drawn core (layout/refcore.py). Its schematic wraps
refcore_open, in which the gates of the two M2 devices are pins of their
own so that fvf_stab can break each follower loop there.

## refsel

`.subckt refsel VDD VSS TC3 TC2 TC1 TC0 TF2 TF1 TF0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VCTP VCTN`

| Pin | Function |
|---|---|
| TC3..TC0 | coarse lambda code (TRIMC), static, VDD logic |
| TF2..TF0 | fine lambda code (TRIMF), static |
| VCTP | coarse tap, T(15 - TRIMC) |
| VCTN | fine tap, T(7 - TRIMF) |

## cdac

`.subckt cdac VDD VSS VSP VSN VBEH VBEL VCTP VCTN VCTZ SP SN VCM RST RSTB CH CHB DAC DACB`

Per side: C_IN 2 pF, C_PTAT 4 pF, C_C 350 fF on VCTP, C_F 43.8 fF on VCTN,
all cap_mim_m3_1, identical on both sides.

| State | SP side bottom plates | SN side bottom plates |
|---|---|---|
| RST = 1 (neutral) | C_IN on VSN, C_PTAT on VBEL, C_C and C_F on VCTZ; SP tied to VCM | the same; SN tied to VCM |
| CH = 0 | C_IN on VSP | C_IN on VSN |
| CH = 1 | C_IN on VSN | C_IN on VSP |
| DAC = 1 | C_PTAT on VBEL, C_C on VCTP, C_F on VCTN | C_PTAT on VBEH, C_C and C_F on VCTZ |
| DAC = 0 | C_PTAT on VBEH, C_C and C_F on VCTZ | C_PTAT on VBEL, C_C on VCTP, C_F on VCTN |

So the differential charge on SP - SN is C_IN (V_S - V_REF) for CH = 0 and
DAC = 1, with V_REF = 2 (VBEH - VBEL) - (C_C (VCTP - VCTZ) + C_F (VCTN - VCTZ)) / C_IN,
where VCTZ is tap T1 of the divider. The
CTAT term is subtracted from the PTAT term at every code, as lambda V_BE.

## ota1

`.subckt ota1 VDD VSS PD IBOTA1 INP INN OUTP OUTN CH CHB VCMI`

| Pin | Function |
|---|---|
| INP, INN | gates of the PMOS input pair (the cdac summing nodes) |
| OUTP, OUTN | current outputs into C_INT (in the modulator level); with CH = 0, INP > INN drives OUTP up |
| CH, CHB | output chopper state; with CH = 1 the sign from input to output is inverted internally |
| VCMI | input common-mode level that the summing nodes are reset to, driven by ota1 |

The output common mode is set by ota1's own CMFB.

## ota2

`.subckt ota2 VDD VSS PD IBOTA2 INP INN OUTP OUTN`

Current-mirror OTA, fully differential, with its CMFB. int2 (levels/int2.sp)
places it with its switches and capacitors:

`.subckt int2 VDD VSS PD IBOTA2 X1P X1N X2P X2N PHI1 PHI1B PHI2 PHI2B D DB RST RSTB`

int2 samples X1P - X1N on PHI1 and adds it to X2P - X2N on PHI2
(non-inverting), and on PHI2 subtracts a rail DAC term when D = 1
(adds it when D = 0). RST = 1 clears the integrating capacitors.

## comparator

`.subckt comparator VDD VSS PD INP INN STROBE OUT`

StrongARM latch and SR latch. OUT becomes 1 when INP > INN at the rising
edge of STROBE and holds until the next rising edge. PD = 1 holds the SR
latch with OUT = 0, because the symmetric latch would otherwise rest at its
metastable point in power-down.

## drivers

`.subckt drivers VDD VSS EN CLK VDDL CLKG ARSTN
+ LPDB LRSTB LCH LDAC LBIT LPHI1 LPHI2 LSTB LDSTB LREADY
+ PD PDB RST RSTB CH CHB DAC DACB D DB PHI1 PHI1B PHI2 PHI2B STROBE
+ DOUT DSTB READY`

| Pin | Function |
|---|---|
| EN, CLK | macro inputs, buffered in the always-on domain |
| VDDL | gated logic supply from the hvt PMOS header, on while EN = 1 |
| CLKG | gated clock to the logic, stopped while EN = 0 |
| ARSTN | asynchronous reset of every logic flop; low while EN = 0, released by an always-on two-stage synchroniser on the first falling edge of CLKG, half a period after the first rising edge |
| LPDB ... LREADY | logic outputs (VDDL domain): active-low pd and rst, ch, dac, the registered bit, phi1 and phi2 slots, strobe, dstb, ready |
| PD ... STROBE | buffered controls to the analog blocks, each with its complement |
| DOUT, DSTB, READY | macro outputs |

PD, RST and READY are driven from VDD. While ARSTN = 0 they are clamped
(PD = RST = 1, READY = 0), and the clamps take no current from a logic
output that floats. Every other output is driven from VDDL and is held at
VSS while EN = 0. CH and CHB, and DAC and DACB, are break-before-make: the
falling output crosses 20 % of VDD before the rising one does. PHI1 and PHI2
are kept apart by at least 2 ns at ff_hot.

To drive a cdac alone from this block (as in the DAC step testbench), tie
EN to VDD, run CLK for at least two periods so that ARSTN rises, tie LPDB
and LRSTB to VDD, drive LDAC and LCH, and tie the other logic inputs to VSS.
The break-before-make pair is also a subcircuit of its own:

`.subckt drivers_bbm VDD VSS IN OUT OUTB`

## ricochet_seq

`.subckt ricochet_seq VDDL VSS CLKG ARSTN CMP
+ LPDB LRSTB LCH LDAC LBIT LPHI1 LPHI2 LSTB LDSTB LREADY`

Both netlists are written from the Yosys gate netlist of sky130_fd_sc_hd
cells. In the whole testbench every cell is an XSPICE event model (d_lut or
d_dff) with the kit's typical delays, behind bridges that read the inputs at
VDD/2 and drive the outputs through 1 kohm. In the power-down testbench every
cell is at transistor level.
