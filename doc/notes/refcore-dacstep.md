# refcore: DAC step recovery misses 20 uV

The first cut of refcore misses the DAC step row by two orders of magnitude. At tt the worst sampled node is still 2.5 mV (-40 C) and 4.0 mV (125 C) from its final value 40 ns after the DAC edge, against the specification's 20 uV. VBEL is the worst node, VBEH follows.

## Cause

The follower loops are compensated by 1.5 pF on the gate of M2, which gives a loop crossover near 10 MHz, so the loop is far too slow to restore a 40 mV kick from the C_PTAT charge within 40 ns. Two further effects add to it:

- M1 and M3 are very wide (448 um and 672 um at 0.5 um) to keep V_GS low enough for the 0.2 to 0.5 V window with pnp_05v5_W3p40L3p40. Their gate-to-body capacitance, with the body on the output, couples about half of the output step onto the emitter nodes, which recover through 1/gm of the pnp (about 3 kohm).
- The low cell's M3 is small, so on a rising VBEL only the loop pulls the node back, and it rings once (about 20 mV under at 20 ns).

## Fix to try

- Hold VBEH and VBEL with a local reservoir capacitor (tens of pF) so that the C_PTAT charge moves them by a few mV at most, and widen the loop with a Miller capacitor from X to the output in place of the capacitor to ground.
- Decouple each emitter node with a capacitor that is large against the M1 and M3 gate capacitance, so that the kick reaching the emitter is small.
- Raise the follower current or shrink M1 and M3 once the window allows it. A smaller pnp (W0p68L0p68) lifts V_EB by about 60 mV, but its ln 8 difference is 1.27 times the ideal value and pushes the lowest TC to 0.366 %/C, above the 0.36 %/C limit, so it was not used.

## Attempts

Three changes to the output stage were simulated. Every figure below comes from the schematic at tt (1.8 V), as dacstep.err_40ns_uv at -40 C and 125 C. Runs marked ngspice used benches/dacstep.sp behind a header with `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt`, `.param vdd=1.8` and `.temp -40` or `.temp 125`, with bias.sp, cdac.sp and the trial refcore included, run by `ngspice -b`. The resistor values are estimates from the divider's own steps.

**1. Bare reservoir.** 40 pF of cap_mim_m3_1 (22 units of 30 by 30 um) was placed from VBEH and from VBEL to VSS, and the 1.5 pF on each X was kept. The ngspice runs gave 97.2 uV at -40 C and 491.5 uV at 125 C. The C_PTAT charge then moves each output by only about 3 mV, but the loop rings with a period of about 110 ns. The -40 C figure falls on a zero crossing of that ring, and the error is still 1.3 to 2.1 mV at 60 to 80 ns. tc, wake and fvf_stab were not run.

**2. Reservoir behind a series resistor, faster X.** A res_high_po_5p73 in series with each reservoir adds a zero near the loop's crossover. The capacitor on X was first cut to 0.13 pF and then removed, with M2 shortened from 16/1 to 16/0.5 to halve its gate load. The ngspice runs at -40 C gave:

| X node | Reservoir | Series R | err_40ns_uv at -40 C |
|---|---|---|---|
| 0.13 pF, M2 16/1 | 20 pF | 0.36 kohm | 1097.3 |
| 0.13 pF, M2 16/1 | 11 pF | 0.5 kohm | 875.7 |
| 0.13 pF, M2 16/1 | 20 pF | 0.9 kohm | 327.2 |
| 0.13 pF, M2 16/1 | 20 pF | 1.44 kohm | 332.2 |
| none, M2 16/0.5 | 20 pF | 0.64 kohm | 396.2 |
| none, M2 16/0.5 | 20 pF | 0.9 kohm | 198.1 |
| none, M2 16/0.5 | 11 pF | 0.9 kohm | 520.3 |
| none, M2 16/0.5 | 11 pF | 1.2 kohm | 462.1 |
| none, M2 16/0.5 | 40 pF | 0.9 kohm | 85.5 |
| none, M2 16/0.5 | 60 pF | 0.9 kohm | 93.7 |
| none, M2 16/0.5, plus 3.6 pF direct | 40 pF | 0.9 kohm | 809.1 |
| none, M2 16/0.5, plus 9.1 pF direct | 40 pF | 0.9 kohm | 1249.3 |

The 40 pF and 0.9 kohm case gave 85.5 uV at -40 C and 585.5 uV at 125 C from `signoff sim signoff/ricochet.toml dacstep --corner tt`. With 1.44 kohm it gave 315.5 uV at 125 C in ngspice, but only because a larger ring crosses zero near 40 ns. It passed tc (0.349 and 0.436 %/C, gap 7.93 ppm/C), wake (0.60 us at -40 C, 0.50 us at 125 C) and fvf_stab (58.9 degrees) from `signoff sim signoff/ricochet.toml NAME --corner tt`. It fell short because the charge first lands as a spike of 15 mV (-40 C) to 24 mV (125 C) on the output before it flows into the reservoir. The loop overreacts to that spike and swings the output up to 7 mV the other way at 10 ns.

**3. Snubber on X.** Attempt 2 (40 pF, 0.9 kohm, no capacitor on X, M2 16/0.5) was given a series RC of about 20 kohm (res_high_po_0p35) and 0.5 pF from each X to VSS, which damps the loop's reaction to the spike. The ngspice runs and `signoff sim signoff/ricochet.toml dacstep --corner tt` both gave 228.5 uV at -40 C and 313.9 uV at 125 C. The worst figure fell from 585.5 uV to 313.9 uV, and the ring is gone. It passed tc at tt (0.349 and 0.436 %/C, gap 7.93 ppm/C), wake (0.71 us at -40 C, 0.63 us at 125 C) and fvf_stab (78.1 degrees), each from `signoff sim signoff/ricochet.toml NAME --corner tt`. It fell short by a factor of about 16 because a tail with a time constant of about 20 ns remains (VBEH at -40 C, VBEL at 125 C), which is set by the loop speed that M1, M2 and the load on X allow at the present currents.

## Where it stands

The cell now holds attempt 3. dac_step is still missed, and its best worst-case figure at tt is 313.9 uV (at 125 C), against 4023 uV for the first cut. The lowest single figure, 85.5 uV at -40 C, came from attempt 2, whose 125 C figure was worse. No DC current was added, so the 100 uA budget is unchanged, and VBEH and VBEL keep their operating points (VBEL is still 0.189 V at 125 C, as described in the window note). The power-down current and the ss and ff corners were not rerun. The two reservoirs take about 0.04 mm2 of MIM. A further cut needs a faster loop, which means more current in M2 or a smaller M1, and the window limits both.
