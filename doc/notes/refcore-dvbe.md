# refcore: the pnp pair and copper tracking

Each side of the pair is built from pnp_05v5_W0p68L0p68 units in parallel: 9 units on EH (the 1x side) and 72 on EL, at 11.25 uA a side at tt and 27 C (nominal), so a 1x unit carries about 1.25 uA. The currents come from the beta multiplier and scale as T/R.

## The dVBE ratio

The ratio dVBE / ((kT/q) ln 8) is not constant within 0.1 % over -40 to 125 C at any current in this kit's model. The W0p68 model gives the emission coefficient a temperature polynomial (nf = 1.028 with tnf1 = 1.972e-6 and tnf2 = -8.8e-7 about 30 C), which alone bends the ratio down by about 0.4 % at -40 C and 0.8 % at 125 C. High injection in the 1x units bends it up when hot, more so at higher current. A DC sweep of a bare 1:8 pair at a constant current a 1x unit (the deck is not kept in the project) gave:

| Current a 1x unit | Ratio at -40, 25, 125 C | Spread |
|---|---|---|
| 0.25 uA | 1.0378, 1.0417, 1.0362 | 0.57 % |
| 1 uA | 1.0473, 1.0537, 1.0539 | 0.79 % |
| 2 uA | 1.0618, 1.0703, 1.0770 | 1.53 % |
| 8 uA | 1.1455, 1.1622, 1.1960 | 5.06 % |

In the settled core, from a DC sweep of the schematic core with the bias (EH - EL, -40 to 125 C in 5 C steps, deck not kept), the ratio reads 1.0476, 1.0577 and 1.0667 at tt (a spread of 1.8 %, but within 0.26 % of a straight line), and the spread is 1.5 % to 2.1 % over ss, ff, sf and fs. The straight part only moves the TC, which the trim takes up. What matters is the bend, and its two causes cancel best near 1 to 2 uA a 1x unit, where the best-code copper error of the bare pair falls to 0.02 to 0.04 %. In the core the CTAT term comes from VBEH - T0, which carries the follower's V_GS, and the best current moved lower. In the core's sweeps the best-code error at ff, the worst corner, rose with the emitter current (0.25, 0.34 and 0.45 % at 12.5, 15 and 18 uA a side, with the cascoded followers tried for matching), and 11.25 uA a side was kept, at 0.19 % at ff in the same sweep without the cascode.

The 0.1 % aim for the ratio itself is not met and stands in signoff/pending as dvbe_ratio. The copper tracking that it was meant to secure is met.

## Copper tracking

tc prints copper_pct, the largest deviation of (V_REF(T) / V_REF(25 C)) / (R_Cu(T) / R_Cu(25 C)) from 1 over -40 to 125 C at the code that minimises it, with R_Cu proportional to 1 + 0.00393 (T - 20 C). In the clean-clone CI run on the drawn core it is 0.059 to 0.199 % over the four corners (worst ff_hot) and at most 0.149 % over the eight mismatch samples at tt, against the row's 0.3 % and the plan's aim of 0.2 %. At tt the best code is 67 (0.115 %, TC 0.3861 %/C).
