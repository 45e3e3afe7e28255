# refcore: matching the two followers

The two follower cells are identical in every device: M1 182/0.25 and M3 200/0.25 (nfet_01v8_lvt in isolated p-wells with the body on the output), M2 20/0.5, 26 uA PMOS sources, 8 by 8 um Miller capacitors and 3.6 pF emitter capacitors returned to T0. The divider draws its current from VBEH, and a dummy string of the same units draws the same current from VBEL at 27 C, so both M2 carry nearly the same current. refop prints vgs_offset_mv, the largest |(V(EH) - V(VBEH)) - (V(EL) - V(VBEL))| over its settled window, as the row follower_vgs (at most 0.3 mV at every corner at -40, 27 and 125 C).

The row is not met. Three attempts were recorded, each from a DC sweep of the schematic core with the bias, -40 to 125 C in 5 C steps, at tt, ss (1.62 V, res and cap high), ff (1.98 V, res and cap low), sf and fs (1.8 V). The sweep decks were copies of the core's schematic and are not kept in the project.

| Attempt | Change | V_GS difference |
|---|---|---|
| 1 | dummy load on VBEL, identical cells (M1 140/0.25) | 1.0 to 2.3 mV |
| 2 | M1 length 0.5 um | 0.84 to 1.64 mV |
| 3 | a cascode (1000/0.25, gate on the emitter) between M1 and X | 0.10 to 0.24 mV |

The cause is the drain-source voltage of M1. Both X nodes sit at the V_GS of M2, which carries nearly the same current in both cells, while the outputs differ by VBEH - VBEL (40 to 75 mV), so M1's V_DS differs by that much and its drain-induced threshold shift moves V_GS by 1 to 2 mV. The cascode holds V_DS at the difference of two gate voltages that follow the emitter, and it meets the row, but its gate adds to the emitter's load and the DAC step rose to 470 uV at ss 125 C (doc/notes/refcore-dacstep.md), so it was not kept. The drawn core reads 1.02 to 2.30 mV (refop on the extraction, worst ff_hot at 125 C), and follower_vgs stays open in signoff/pending.

The difference has the same sign at every corner, so it enters V_REF as part of the PTAT term and is trimmed with the TC. Its change over temperature (about 1 mV from -40 to 125 C) lowers the TC of the pair slightly, and its spread over process moves the TC of a fixed code.
