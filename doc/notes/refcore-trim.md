# refcore: lambda trim range

V_REF is formed in the cdac from the two follower outputs and two divider taps:

    V_REF = 2 (VBEH - VBEL) - (C_C (VCTP - VCTZ) + C_F (VCTN - VCTZ)) / C_IN

with C_IN = 2 pF, C_C = 350 fF and C_F = 43.8 fF on each side. VCTZ is tap T1 of the divider. The CTAT plates take their taps while C_PTAT sits on VBEL and return to VCTZ otherwise, in reset too, so the CTAT term is subtracted as lambda V_BE. ricochet.measure.vref holds this formula, with VCTP and VCTN taken against VCTZ, and the tc, wake and whole testbenches use it with the capacitor values read from the simulator.

## Why the CTAT plates return to tap 1

The divider hangs from VBEH to T0, the base-lift node, so every tap sits on the lift. Returning the plates to a tap rather than to VSS cancels the lift in V_REF. Tap 1 rather than T0 gives the lowest codes a small negative lambda. The pnp pair's own TC (both taps on VCTZ) is 0.345 %/C at tt, because its dVBE rises slightly faster than kT/q ln 8 (doc/notes/refcore-dvbe.md). Under mismatch that end spreads with a sigma of 0.008 %/C, and tc_low_mismatch read 0.35993 %/C with the plates returned to T0, so the range was moved down by one fine and one coarse unit.

## Taps and selects

The divider is one res_high_po_5p73 string of about 12 kohm (nominal) from VBEH to T0, with fifteen equal taps of 1/55 of VBEH - T0 and the rest above them.

| Code | Tap | Weight on V_REF |
|---|---|---|
| TRIMC = c (0 to 15) | VCTP = tap 15 - c | C_C / C_IN = 0.175 |
| TRIMF = f (0 to 7) | VCTN = tap 7 - f | C_F / C_IN = 0.0219 |

A coarse step equals eight fine steps. The CTAT term falls by one fine step from code 8 c + f to the next, so V_REF rises and the TC falls as the code rises, except at the last fine code of each coarse step (f = 7 puts VCTN on T0, one step below VCTZ), where the step is one fine step the other way. The TC values are sorted before tc_gap is taken, so the order of the codes does not enter the row.

## Results

From the clean-clone CI run on the drawn core with the 1.41 um degeneration resistors (`signoff run signoff/ricochet.toml`, tc at every corner, 128 codes at -40 to 125 C in 15 C steps, slope over V_REF simulated at 25 C, capacitors read from the simulator as C_IN 1999.6 fF, C_C 350.1 fF and C_F 43.80 fF), with the eight mismatch samples at tt:

| Row | Limit | tt | Eight samples |
|---|---|---|---|
| tc_low (tc_min_pct) | at most 0.36 %/C | 0.3378 | 0.3309 to 0.3452 |
| tc_high (tc_max_pct) | at least 0.42 %/C | 0.4493 | 0.4384 to 0.4612 |
| tc_gap (gap_ppm) | at most 10 ppm/C | 9.50 | |
| vref_27c_mv (mid code) | 90 to 110 mV | 104.48 | |
| copper_tracking (copper_pct) | at most 0.3 % | 0.115 (code 67) | at most 0.149 |

The fine step gives 9.5 ppm/C at the top of the range, above the 8.6 ppm/C that the plan aims at and inside the 10 ppm/C of tc_gap. It was 8.9 ppm/C before the divider was halved, because each unit's contact heads now take a larger share of its resistance and the tap fractions moved. The high end has the least margin under mismatch (0.4384 %/C in sample 2). V_REF of every code at 25 C is in each run's tc_codes.txt.

## Spread of the trim range under mismatch

Under mismatch the whole range scales with V_REF, because an offset between
the followers moves VBEH - VBEL by a constant and the TC is taken over V_REF
at 25 C. The rows hold while the eight samples keep V_REF within about -6.5
to +6.5 % of nominal (0.36 / 0.3378 and 0.42 / 0.4494).

Each redraw of the core reorders the extracted devices, so the fixed-seed
samples draw anew. After the emitter capacitors were redrawn at 54 um, the
clean-clone CI run read tc_low_mismatch 0.36302 %/C in sample 6, whose
VBEH - VBEL sat 3.5 mV below nominal at the same slope (V_REF 97.5 mV), an
offset rather than a ratio error. A mismatch run of the refop deck's
operating point on that extraction (24 seeds at tt, 27 C, ngspice -b on
edited copies) gave a sigma of 1.39 mV on VBEH - VBEL. Taken as a normal
spread, that misses a TC row in about one 8-sample draw in nine.

| Variant, on edited copies of that extraction | sigma of VBEH - VBEL (mV) | dac_step at ss 125 C (uV) |
|---|---|---|
| as drawn (M1 140/0.25, degeneration 0.35 um wide) | 1.39 | 13.5 |
| degeneration resistors 1.41 um wide, same resistance | 1.14 | 14.0 |
| the same with M1 140/0.5 | 0.83 | 123.4 |
| the same with M1 140/0.5 and M3 300/0.25 | not run | 36.9 |

M1's own threshold mismatch is the largest part. A longer M1 cuts the spread
by about a quarter more but adds gate on the emitter and lowers V_GS by 21 mV, which starves M3, and the
DAC step fails. The degeneration resistors of the emitter and follower
sources are now 1.41 um wide at the same resistance, and those of the bias
diode and the lift source match them, so each mirror keeps one resistor
type. On the redrawn core the same mismatch run gives 1.07 mV, and `signoff
sim signoff/ricochet.toml tc --corner tt` reads 0.3309 to 0.3452 %/C for
tc_low_mismatch and 0.4384 to 0.4612 %/C for tc_high_mismatch.

## Batch code

The tt run of tc on the drawn core gives 67 as the best copper code (TC 0.3861 %/C), and benches/tc.py holds it as BATCH_CODE. It was 64 before the divider was halved. On the schematic the best code moved from 53 to 87 over the eight mismatch samples, because the followers' V_GS mismatch moves the TC of a fixed code with a sigma of about 0.008 %/C, so one batch code is not expected to hold copper_batch (0.5 %) under mismatch. copper_batch is a stretch row and gates nothing. In the CI run it reads 0.115 to 0.460 % over the corners and up to 0.82 % in the samples.
