# refcore: DAC step recovery

## Steady conversion and code 127

dacstep runs twelve DAC steps one modulator cycle apart, holds 0.6 us,
steps once more and holds 0.6 us, at the mid code (V_S = 0), code 0 and
code 127 (both at V_S = +50 mV), with C_INT's reset switches held on. Each
step is judged against the node's level 50 ns before the next step or the
end of the run.

### The failure

On the core with 54 um (5.9 pF) emitter capacitors `signoff sim
signoff/ricochet.toml dacstep --corner ss_hot` read 20.3 uV at 125 C: VBEL
after step 11, the falling step before the first hold, at code 127. Code 0
read 18.0 uV (VCTP) and the mid code 13.4 uV; at -40 C 13.2 uV. The single
rising and falling step that the bench ran before read about 18.7 uV at code
127, because the falling step grows along the train.

### Cause

At 40 ns after the falling step, VBEL - T0 was 12.9 uV and EL - T0 14.3 uV
(schematic core, copy of the ss 125 C run): the error was the emitter's own
recovery, not the follower's. Each edge moves VBEL by about 9 mV; M1 and M3
couple that onto EL (0.47 mV at 5 ns), which returns with the emitter's
resistance and its capacitor, about 14 ns with 5.9 pF. The 54 um size was
chosen when the follower sources gave 20 uA (section "ota1 on the summing
nodes" below); with 26 uA sources a smaller capacitor read lower at every
code in the schematic runs below.

### Attempts

Copies of the ss runs with the step train (twelve steps, 0.6 us holds),
with the emitter capacitors edited in place in the netlist, run by
`ngspice -b` with signoff's start-up file. Worst step of each run, in uV.
The 36 um row is `signoff sim signoff/ricochet.toml dacstep --corner
ss_hot` on a redrawn core, with an earlier cut of the bench whose train
started 0.4 us after the reset release and held 0.5 us; copies of its
code 0 runs with the train at 2 us read 19.2 and 18.2 uV.

| Emitter capacitors (both, um) | Core | code 127, 125 C | code 0, 125 C | code 0, -40 C |
|---|---|---|---|---|
| 54 | schematic | 18.6 | 17.9 | 9.6 |
| 40 | schematic | 12.4 | 11.6 | |
| 36 | schematic | 9.4 | 10.5 | |
| 30 | schematic | 9.2 | 12.4 | 9.4 |
| 25, 20 | schematic | 11.6, 13.9 | 15.3, 21.6 | |
| 54 | extracted | 20.3 | 17.7 | 12.6 |
| 47 | extracted, edited | 18.4 | 17.9 | 11.9 |
| 42 | extracted, edited | 15.6 | 18.2 | 13.1 |
| 36 | redrawn and extracted | 14.2 | 19.1 | 18.2 |

The extraction turns the optimum: on the drawn core code 0 is set by VCTP
after the falling step (17.7 to 19.2 uV whatever the capacitor), and below
about 40 um VBEH rings longer at code 0 and -40 C. Smaller capacitors on
EL alone would break the rule that every capacitor on one emitter has its
twin on the other, so both stay equal. On the schematic, a lower lift
resistor (16.5 uV at code 127) and the divider back at its old length
(17.3 uV) helped too, but the first lowers VBEL below the 0.2 V window and
the second undoes the code 0 fix.

### The fix

Both emitter capacitors are 42 by 42 um (about 3.6 pF), still returned to T0.
On the redrawn core the clean-clone CI run's dacstep (extracted core) reads
18.1 uV at worst, at ss 125 C at code 0 with V_S = +50 mV (VCTP after step
11); code 127 reads 15.2 uV and the mid code 9.1 uV there. At ss -40 C it
reads 13.4 uV (code 0, VBEH), at tt 7.8 and 4.2 uV and at ff 3.9 and
2.2 uV, at 125 and -40 C. Codes other than 0, 68 and 127, and V_S = -50 mV,
were not run on the train with the 42 um capacitors.

## Every trim code

dacstep runs twice: the mid code (68) at V_S = 0, then code 0 at V_S = +50 mV.
At code 0 VCTP sits on tap 15 and the coarse CTAT plates switch tap 15
against tap 1 on the same edge as C_PTAT.

### The failure

On the core drawn with 54 um emitter capacitors, `signoff sim
signoff/ricochet.toml dacstep --corner ss_hot` read 25.2 uV at 125 C at code
0 (VCTP after the falling step, VBEH 22.4 uV) and 14.1 uV at the mid code.
At -40 C it read 13.2 uV.

### Cause

Three tails met at 40 ns. VBEH still rang, because M1 pulls X down during the
edge's dip and X recharges only from the 20 uA follower source. VCTP lagged
tap 15 by about 2 ns, through the tap's 3.2 kohm and about 2 kohm of coarse
select switches against the 350 fF coarse capacitor. At code 0 more of the
DAC's charge reaches the summing nodes, so every tail started larger.

### Attempts

Each variant is a copy of the ss 125 C code 0 run (V_S = +50 mV) with the drawn
core's extracted netlist edited in place and run by `ngspice -b` with the
deck and start-up file that signoff wrote. The current is refcore's supply
at the same corner (220.8 uA as drawn).

| Variant | ss 125 C (uV) | ss -40 C (uV) | Note |
|---|---|---|---|
| as drawn | 25.2 | 13.2 | |
| emitter capacitors 44, 62 or 70 um | 29.2, 26.0, 26.8 | | |
| Miller capacitors 6.7 um | 23.1 | | VBEH 8.3 uV, VCTP unchanged |
| coarse selects 4 um (8 um) | 21.8 (29.6) | | |
| divider at half its resistance, selects 4 um | 18.4 | | VBEL below 0.2 V |
| the same with 24 uA follower sources | 11.3 | 13.4 | VBEL 0.191 V, 12 uA more |
| the same with a 1.47 kohm lift resistor to hold the window | 14.4 | 14.7 | VBEH 0.512 V at ff -40 C, 221.6 uA at tt |
| divider at a third, lift source cut | 11.1 to 11.7 | 20.3 | M2 starved cold |
| lift resistor 1.7 or 2.2 kohm for the current | 30.4, 42.9 | 19.6, 33.2 | T0 too slow |
| M3 at 85 % for the current | 16.3 | 25.2 | |
| divider at 3/4, 26 uA sources, M1 182 um, bias diode at 5 uA | 15.2 | 12.4 | drawn below, with a 285 um lift source |

The half divider halves the taps' impedance and feeds T0 with current that the
followers already carry, but its current rises when cold, so T0 lifts the
window above 0.5 V at ff -40 C and starves M2 unless the follower current
rises with it. More follower current fixes VBEH's ring but raises V_GS and
M3's current, so M1 was widened with its source and refcore's bias diode now
runs at 5 uA to keep the core within its 220 uA.

### The fix

The follower sources give 26 uA (104/1 with 18.49 um of degeneration) and M1
is 182/0.25, the divider and its dummy load are units of 3.41 and 17.04 um,
the coarse select switches are 4 um, the lift source is 285/1 with 9.5 um,
and refcore's bias diode is 20/1 with 93 um, fed 5 uA by bias (IBREF output
8/4). On the redrawn core `signoff run signoff/refcore.toml` passes with
refcore_current 218.29 uA, ref_window_low 0.20306 V and ref_window_high
0.46941 V. `signoff sim signoff/ricochet.toml dacstep --corner
tt,ss_hot,ff_hot` reads 15.0 uV at ss 125 C (13.4 uV at the mid code),
12.8 uV at ss -40 C, 11.7 and 6.9 uV at tt and 6.5 and 4.3 uV at ff, at 125
and -40 C. `signoff sim signoff/ricochet.toml fvf_stab` reads 50.35 degrees
at worst (ss_hot).

Codes 0, 7, 8, 16, 64 and 127 at V_S = -50, 0 and +50 mV were run on the same
extraction as edited copies of the ss run (trim and input sources altered):

| Corner | Least | Worst | Where |
|---|---|---|---|
| ss 125 C | 13.4 | 18.7 | code 127 at +50 mV, VBEL after the falling step |
| ss -40 C | 8.6 | 12.8 | code 0 at +50 mV |

At code 127 VBEL carries EL's tail, which decays with the 8x emitter's
resistance and capacitor (about 18 ns). That grid ran one rising and one
falling step; after a train of steps code 127 missed (next section). Other
corners were run at code 0 and the mid code only.

## ota1 on the summing nodes

dacstep loads the summing nodes with ota1, the two C_INT halves and the
C_INT reset switches, as the modulator wires them, with VCM from ota1's VCMI.
For each of VBEH, VBEL, VCTP, VCTN and VCTZ it takes the largest excursion
from 40 ns after the first driver edge until 50 ns before the next edge,
against the level there. Before this, the deck stood in for ota1 with 1 pF
on each summing node and an ideal 0.45 V VCM, and read each node at one
instant 40 ns after the edge. Every figure in the later sections of this
note comes from that earlier deck.

### The failure

With ota1 in place, `signoff sim signoff/ricochet.toml dacstep --corner
tt,ss_cold,ss_hot,ff_hot` on the drawn core read 33.1 uV at ss 125 C (VBEH,
falling step; 24.9 uV after the rising step) and 15.7 uV at ss -40 C,
against 16.3 and 9.4 uV from the earlier deck. tt read 4.6 and 9.4 uV, ff
3.8 and 5.8 uV, at -40 and 125 C.

ota1's input pair puts about 2.8 pF on each summing node, so more of
C_PTAT's step reaches the follower. At ss 125 C the rising step pulls VBEH
down by 29 mV within 1 ns, and VBEH then rings at about 55 MHz: +12.5 mV at
7 ns, -2.1 mV at 17 ns, +0.23 mV at 27 ns and -39 uV at 37 ns. EH, the
follower's gate, moves with it. It sits on about 3 kohm (the 1x emitter at
11 uA), and M1 and M3 couple about 0.5 pF of gate from the output onto its
2 pF capacitor, so EH dipped by 4.5 mV at the edge and was still 18 to 21 uV
off at 35 to 37 ns, half of VBEH's error there. Each output rides on its
emitter, so the ring ended late.

### Attempts

Each variant below was first simulated as a copy of the ss 125 C dacstep run
with the drawn core's extracted netlist edited in place (ngspice -b, the same
deck and corner files). The phase margins come from copies of the fvf_stab
run with the schematic edited the same way, read with ricochet.stability,
once with the bench's 1 pF on each summing node and once with 2.8 pF; the
worst state is the low cell in reset, where both C_PTAT sit on VBEL.

| Variant | dac_step at ss 125 C (uV) | worst phase margin, 1 pF / 2.8 pF (deg) |
|---|---|---|
| as drawn: Miller capacitors 8 by 8 um, emitter capacitors 31 by 31 um | 33.1 | 49.7 / 45.9 |
| Miller capacitors 11.4 um | 26.3 | not run |
| Miller capacitors 6.7 um | 15.2 | not run |
| Miller capacitors 5.6 um | 11.7 | 46.2 / 42.9 |
| Miller capacitors 4.4 um | 12.6 | 44.9 / 41.8 |
| M2 40/0.5 | 29.3 | not run |
| emitter capacitors 44 um | 19.8 | not run / 46.9 |
| emitter capacitors 44 um, Miller capacitors 6.7 um | 11.2 | not run / 45.0 |
| emitter capacitors 54 um | 13.7 | 50.7 (fvf_stab, schematic) / 47.1 |
| emitter capacitors 62 um | 12.1 | not run |
| emitter capacitors 54 um, 1 or 3 kohm in series with each Miller capacitor | 12.8, 13.6 | not run |

A smaller Miller capacitor lets X recover sooner from the slew that M1's
extra current drives, but it costs the low cell its margin in reset, which
falls below 45 degrees with the real summing-node load. A larger emitter
capacitor holds the gate and raises the margin a little. A series resistor
added nothing worth a device.

### The fix

Each emitter capacitor is 54 by 54 um (about 5.9 pF), still returned to T0.
With the core redrawn, `signoff run signoff/refcore.toml` passes (drc, lvs,
pex, the window rows and refcore_current at 218.19 uA), and on the new
extraction `signoff sim signoff/ricochet.toml dacstep --corner
tt,ss_cold,ss_hot,ff_hot` reads 13.5 uV at ss 125 C, 7.6 uV at ss -40 C, 9.4
and 4.6 uV at tt 125 and -40 C, and 6.0 and 4.1 uV at ff 125 and -40 C. At
ss 125 C VBEH is 20.9 uV off at 37 ns and 6.8 uV at 40 ns, and its largest
error from 40 ns on is 13.5 uV, after the falling step. In the edited copy
of the old extraction with 54 um capacitors, EH was 5.3 uV off at 35 ns,
against 20.6 uV as drawn before. `signoff sim signoff/ricochet.toml fvf_stab` reads 50.72
degrees at worst (ss_hot), against 49.69 before, and `signoff sim
signoff/ricochet.toml wake` reads 1.75 to 3.47 us (ss -40 C), against 3.44
us before.

The degeneration resistors were then widened to 1.41 um at the same
resistance (doc/notes/refcore-trim.md) and the core redrawn again. On that
extraction `signoff sim signoff/ricochet.toml dacstep wake --corner
tt,ss_cold,ss_hot,ff_hot` reads 14.1 uV at ss 125 C, 7.6 uV at ss -40 C, 9.4
and 4.6 uV at tt, 6.1 and 4.1 uV at ff, and wake 1.75 to 3.47 us.

## The rebuilt core

The core was rebuilt for copper tracking (doc/notes/refcore-dvbe.md): 9 and 72 W0p68 units at 11 uA a side, followers at 20 uA from their PMOS sources, the n-well bases lifted onto T0, the divider from VBEH to T0 at about 31 kohm (16 kohm since attempt 5), and identical follower cells with a dummy load on VBEL. Five attempts on the rebuilt stage are recorded below. Each figure is dacstep.err_40ns_uv, the worst of VBEH, VBEL, VCTP, VCTN and VCTZ 40 ns after each edge, at the mid code. Attempts 1 and 2 were run as copies of the dacstep deck with the schematic core swapped in (ss is 1.62 V with res and cap high), attempt 3 by `signoff sim signoff/ricochet.toml dacstep` on the schematic and on the drawn core.

| Attempt | Change | tt 125 C | ss -40 C | ss 125 C |
|---|---|---|---|---|
| 1 | M1 1200/0.25 in weak inversion for the window, no lift, 15 uA emitters | 2746 | 2632 (0.3 pF Miller caps) | 938 |
| 2 | M1 140/0.25, base lift of 0.14 V from 10 uA into T0, 2 pF emitter caps to VSS | 32.2 | 34 | 83.9 |
| 3 | emitter caps returned to T0, 40 uA into 2.2 kohm for the lift, divider at 31 kohm | 1.3 (schematic), 7.3 (drawn) | 5.0 (schematic), 23.6 (drawn) | 4.7 to 16.2 (schematic), 56.6 (drawn) |
| 4 | 100 uA into 1.1 kohm for the lift | 1.5 (drawn) | 3.8 (drawn) | 16.6 (drawn) |
| 5 | divider and dummy load at half their resistance, lift source cut from 68 to 56 uA, same 1.1 kohm | 0.5 (drawn) | 9.4 (drawn) | 16.3 (drawn) |

Attempt 1 failed because the wide M1's gate, nearly all of it to the output, bootstrapped the emitter: a probe at tt 125 C showed EH following VBEH by three quarters of the spike, so M1's V_GS hardly moved and the loop rang at about 25 MHz with 10 mV of overshoot at 20 ns. fvf_stab read 48.1 degrees at 16 MHz at ss_hot. A small M1 needs a higher emitter level for the window, which the base lift gives.

Attempt 2 left every sampled node 70 to 80 uV off at 40 ns at ss 125 C, all with the same sign, decaying with about 17 ns. That is a common mode of T0, on which the followers and the taps all ride: the 2 pF emitter caps, returned to VSS, hung on T0 through the emitter junctions.

Attempt 3 returned the emitter caps to T0 and lowered the lift resistor. The schematic then settles to 16.2 uV at worst (ss 125 C), and fvf_stab reads 49.4 to 54.7 degrees at 49 to 76 MHz. The drawn core adds about 0.4 pF of wiring and the well capacitance of the 40 dummy units on T0, and read 56.6 uV at ss 125 C and 23.6 uV at ss -40 C in CI. What remained is the same slow mode of T0, on which every sampled node rides. It cancels in V_REF, whose every term is a difference of two nodes on the lift, but dac_step takes each node on its own.

Attempt 4 lowered the lift resistor to 1.1 kohm (19.5 um) and raised the lift current to 100 uA at tt, so the lift keeps its level and T0 settles faster. It was tried first on copies of the drawn core's extracted netlist with the two devices changed (ss 125 C: 30 uV at 1.6 kohm and 60 uA, 15.9 uV at 1.1 kohm and 100 uA), then drawn. On the drawn core `signoff sim signoff/ricochet.toml dacstep --corner ss_hot,tt` reads 16.6 uV at ss 125 C, 3.8 uV at ss -40 C, 1.5 uV at tt 125 C and 2.2 uV at tt -40 C. With M3 at 180 um to save current it read 21.9 uV at ss 125 C, so M3 stays at 200 um. The cost is current: refcore draws 229.2 uA at tt against the plan's 220 uA (refcore_current, listed in signoff/pending). The CI run's figures at every corner are in the README.

Attempt 5 brought the current back inside the budget. A probe of each supply branch of the drawn core at tt (a copy of the refop deck with a 0 V source in each branch) read 10.3 uA in the bias diode, 11.4 uA in each emitter source, 67.6 uA in the lift source (the 100 uA above is the mirror's nominal ratio), 19.3 uA in each follower source and 45 uA in each M3. M3's current is its transconductance in moderate inversion, and cutting it costs dac_step (21.9 uV at 180 um); cutting the follower sources to 18 uA gave 49 uV at ss 125 C. Cutting the lift source alone keeps dac_step, because T0 settles with the lift resistor and not with the source's current, but it lowers T0 and with it VBEL: at 80 % of the source's width the core draws 219.8 uA at tt and ref_window_low falls to 0.198 V. Raising the lift resistor to hold the window gave 21.4 uV at ss 125 C, and 10 pF from T0 to VSS gave 25 uV, so T0 wants a low resistance and little capacitance.

The two divider strings carry current from VBEH and VBEL into T0, and that current comes from M1 and M3, whose quiescent currents are set by V_GS; M2 would otherwise sink it to VSS. Halving both strings (units of 4.55 and 22.72 um in place of 9.1 and 45.44 um) doubles that current to about 17 uA a string, which lifts T0 as the source did, so the lift source was cut to 300/1 with 1.3 um of degeneration. These figures were taken first on copies of the extracted netlist (the same harness as attempt 4, then a copy of refop at every corner), then the core was drawn. On the drawn core `signoff run signoff/refcore.toml` reads 218.2 uA at tt and ref_window_low 0.2034 V at ss 125 C, and `signoff sim signoff/ricochet.toml dacstep --corner ss_hot,tt` reads 16.3 uV at ss 125 C, 9.4 uV at ss -40 C, 0.5 uV at tt 125 C and 1.0 uV at tt -40 C; `signoff sim signoff/ricochet.toml fvf_stab --corner ss_hot` reads 49.7 degrees. A third of the divider's resistance (attempt 5 at 10 kohm, lift source at 60 %) gave 19.8 uV at ss 125 C and was not kept. M2 now carries about 50 uA a cell in place of 57 uA. The same branch probe on the drawn core with the halved divider, at tt, reads 55.8 uA in the lift source and 17.6 and 16.9 uA in the divider and the dummy load where they enter T0.

The crossing with fast devices and res and cap high, `signoff sim crossings/crossings.toml dacstep --corner ff_hot_highrc` on the drawn core, reads 1.5 uV at -40 C and 7.5 uV at 125 C. The slow crossing with res and cap high is the lock's ss_cold and ss_hot corners above.

## The first build

The follower stage was rebuilt without output reservoirs. Each cell is a flipped voltage follower with a Miller capacitor from X to the output, and the emitters run at 28 uA in pnp_05v5_W0p68L0p68 units, so M1 (140/0.25, nfet_01v8_lvt) runs in moderate inversion and M1 and M3 hang about 0.5 pF on each emitter. The 1x emitter has 2 pF of MIM to VSS, a pole of 3.5 ns or less with the emitter's 1/gm. No capacitor on VBEH or VBEL forms a doublet.

The C_PTAT charge now lands directly on the outputs. VBEH is pulled down and VBEL up on every DAC edge, by 20 to 63 mV depending on the corner, and the loops restore them.

## Results

Every figure below is dacstep.err_40ns_uv on the schematic, from `signoff sim signoff/ricochet.toml dacstep --corner tt,ss_cold,ss_hot,ff_hot --at temp=-40,125 -j 1` and, for the crossing, `signoff sim crossings/crossings.toml dacstep --corner ff_hot_highrc`. The bench drives dac and dacb break-before-make with a 3 ns gap and times the 40 ns from the first edge. The limit is 20 uV.

| Corner | -40 C | 125 C |
|---|---|---|
| tt | 3.38 | 56.7 |
| ss_cold, ss_hot (ss, 1.62 V, res and cap high) | 137.5 | 102.53 |
| ff_hot (ff, 1.98 V, res and cap low) | 0.5 | 6.5 |
| ff_hot_highrc (ff, 1.98 V, res and cap high) | 29.6 | 65.7 |

The other crossings were run the same way (`signoff sim crossings/crossings.toml dacstep --corner ff_cold,ff_hot_lowv,ss_cold_lowrc,sf_hot,fs_hot -j 2`, each at -40 and 125 C):

| Crossing | -40 C | 125 C |
|---|---|---|
| ff, 1.98 V, res and cap low | 0.5 | 6.5 |
| ff, 1.62 V, res and cap low | 0.8 | 11.8 |
| ss, 1.62 V, res and cap low | 4.3 | 13.4 |
| sf, 1.62 V | 12.6 | 79.2 |
| fs, 1.62 V | 25.1 | 129.9 |

The first cut gave 313.9 uV at tt 125 C with 40 pF reservoirs. dac_step is still missed at tt 125 C and at the slow corners.

## Cause

The remaining error is a slew tail of the follower loop, not its small-signal speed. In fvf_stab the worst loop of each lock corner keeps 57.6 to 61.6 degrees, with crossovers between 22 and 77 MHz, and a linear loop of that kind would settle a 50 mV spike to a few uV in 40 ns. While VBEH is pulled down, V_GS of M1 rises by the full spike, and the extra M1 current discharges X by 40 to 85 mV, well beyond what the Miller capacitor couples. M2 then stays nearly off after VBEH has recovered. X is recharged only by the error that VBEH then shows, so VBEH overshoots by 4 mV (ss -40 C) to 15 mV (ss 125 C) around 15 ns and settles with a time constant of about 6 ns. VBEL rings the same way at a smaller amplitude. The recovery is slowest where the bias current is lowest. The beta multiplier's current falls with res high, so refcore draws 103.6 uA at ss -40 C with res and cap high against 148.8 uA with them low (refop), and the same ss process gives 137.5 uV with res high but 4.3 uV with res low.

## Attempts

Three changes to the rebuilt stage were simulated in ngspice, each at ss 1.62 V with res and cap high, at -40 C and at 125 C. The decks are benches/dacstep.sp behind a header of the kit's corner files (`parameters_fet_ss`, `res_high__cap_high`) with cells/bias.sp, the trial refcore, refsel and cdac included, run by `ngspice -b`. The same deck with the cells as committed gives 143.6 uV at -40 C and 104.3 uV at 125 C.

| Attempt | Change | -40 C | 125 C |
|---|---|---|---|
| 1 | follower sources from 10 to 14 uA, M1 from 140 to 196 um, so that X recharges faster at the same current density | 59.4 | 208.5 |
| 2 | 4 pF behind 1 kohm (a 4 ns doublet) on each output, to soften the spike | 326.6 | 811.2 |
| 3 | M3 of the high cell from 260 to 360 um and its Miller capacitor from 0.1 to 0.16 pF, for a smaller spike on VBEH | 46.2 | 94.3 |

None of them reaches 20 uV. Attempt 1 halves the cold figure but doubles the hot one, because a wider M1 draws more charge out of X during the spike. Attempt 2 slows the loop more than it softens the spike. Attempt 3 is the best at both temperatures, but it puts 0.6 pF of gate on the 1x emitter and adds about 11 uA, beyond the 0.5 pF and 150 uA that the stage is allowed, so it was not kept.

## Where it stands

The cell holds the rebuilt stage without the attempts. Its worst figure is 137.5 uV at ss -40 C against 4023 uV for the first cut without reservoirs and 313.9 uV with them. Closing the remaining factor of 7 needs a loop that does not integrate the spike on X (for example a clamp on X, or a follower whose pull-up does not draw its charge from X) or more follower current at the slow corners, which the 150 uA budget does not leave.

## On the drawn core, through the drivers

Once refcore was drawn, signoff/ricochet.toml simulates its extraction, and
dacstep now drives the cdac through the drivers block, whose break-before-make
pairs leave a gap of about 0.2 to 0.3 ns rather than the 3 ns of the source
pair used above. The Miller capacitors were redrawn smaller by the coupling
that the extraction adds (doc/notes/refcore-layout.md). Figures from
`signoff sim signoff/ricochet.toml dacstep --corner tt,ss_cold,ff_hot`
(extracted core, the other blocks as schematics):

| Corner | -40 C | 125 C |
|---|---|---|
| tt | 4.7 | 33.4 |
| ss_cold, ss_hot | 145.1 | 144.6 |
| ff_hot | 0.8 | 6.4 |

dac_step stays unmet, worst 145.1 uV at ss -40 C, and stands in
signoff/pending with this figure.

These figures are for the core drawn with fingers of 5 to 10 um. The core
with fewer, wider fingers and its resized Miller capacitors gives 146.0 uV at
worst (ss -40 C) by `signoff sim signoff/ricochet.toml dacstep -j 2` on the
extracted layout, and doc/notes/refcore-layout.md has every corner.

With the time step capped at 0.2 ns, the clean-clone CI run reads 146.4 uV at
ss -40 C. On the wide-finger extraction at tt -40 C, the operating point of
the deck converges only through ngspice's transient operating point (gmin
and source stepping fail, and still fail with itl1=400), which signoff
notes. The deck then runs 2 us before the first step, and the figure there
is 6.2 uV, so any drift left from that operating point is smaller than
that. The cause was not looked for.
