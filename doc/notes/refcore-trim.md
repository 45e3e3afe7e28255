# refcore: lambda trim range

V_REF is formed in the cdac from the two follower outputs and two divider taps:

    V_REF = 2 (VBEH - VBEL) + (C_C VCTP + C_F VCTN) / C_IN

with C_IN = 2 pF, C_C = 400 fF and C_F = 50 fF on each side. The CTAT caps take their taps while C_PTAT sits on VBEH, so the CTAT term adds to the PTAT term (a negative lambda) at every code. ricochet.measure.vref holds this formula, and the tc, wake and whole testbenches use it with the capacitor values read from the simulator.

## Why every code adds the CTAT term

With 28 uA in pnp_05v5_W0p68L0p68 units, dVBE is super-PTAT, because the 1x device runs in high injection. From the tc run below, 2 (VBEH - VBEL) alone (TRIMC = 15, TRIMF = 7, both taps on VSS) has a TC of 0.4355 %/C at tt. At 16 uA a DC sweep of the same core gave 0.428 %/C, of which the pnp pair alone accounts for 0.417 %/C. Every code in the first cut's polarity raises the TC further, so no code could reach 0.36 %/C. Adding the CTAT term lowers the TC, so the whole range from about 0.35 to 0.44 %/C is reached from the top end down.

## Taps and selects

The divider is one res_high_po_5p73 string of about 15.4 kohm (nominal) from VBEH, with fifteen equal taps of 1/55 of VBEH (about 7.2 mV at 25 C) and the rest above them. The highest tap stays below 0.12 V at -40 C, so refsel passes the taps with NMOS alone.

| Code | Tap | Weight on V_REF |
|---|---|---|
| TRIMC = c (0 to 15) | VCTP = tap 15 - c | C_C / C_IN = 0.2 |
| TRIMF = f (0 to 7) | VCTN = tap 7 - f | C_F / C_IN = 0.025 |

A coarse step therefore equals exactly eight fine steps, and the CTAT term falls by one fine step from code 8 c + f to the next code. V_REF and the TC rise with the code.

## Results

From `signoff sim signoff/ricochet.toml tc --corner tt` (schematic, 128 codes at -40 to 125 C in 15 C steps, slope over V_REF simulated at 25 C, capacitors read from the simulator as C_IN 1999.6 fF, C_C 399.9 fF, C_F 50.00 fF), which also runs the eight mismatch samples:

| Row | Limit | tt | Eight samples |
|---|---|---|---|
| tc_low (tc_min_pct) | at most 0.36 %/C | 0.3469 | 0.3369 to 0.3547 |
| tc_high (tc_max_pct) | at least 0.42 %/C | 0.4355 | 0.4219 to 0.4480 |
| tc_gap (gap_ppm) | at most 10 ppm/C | 7.86 | 7.83 to 8.57 |

The mid code (TRIMC = 8, TRIMF = 4) has a TC of 0.390 %/C and V_REF of 152.7 mV at 25 C (153.9 mV at 27 C). V_REF is higher than the 100 mV of the first cut, because dVBE of the W0p68 pair is 1.27 times its ideal value and the CTAT term now adds to it. It spans 139.9 to 167.5 mV at 25 C over the codes.

The high end has the least margin under mismatch (0.4219 %/C in sample 2), because it is set by the pnp pair and the followers alone, with no code above it.

## Emitter current

The emitters run at 28 uA, above the 10 to 20 uA first aimed at, because the top of the range is the TC of dVBE itself. The same tc run with 20 uA emitters (and otherwise the same cells) gave tc_max_pct 0.4311 %/C at tt and 0.4166 to 0.4435 %/C over the eight samples, so tc_high_mismatch was missed in one sample. 28 uA raises the top by about 0.004 %/C (0.4355 %/C) and, by hand (kT/q ln 1.4), lifts VBEL by about 11 mV at 125 C. The cost is 16 uA, and refcore stays at 146.1 uA at tt.
