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
