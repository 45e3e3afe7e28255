# refcore: follower loop stability

Each follower cell is a flipped voltage follower. M1 senses the output against its emitter, X integrates the difference on the Miller capacitor from X to the output, and M2 closes the loop. The high cell's Miller capacitor is about 0.1 pF and the low cell's about 0.3 pF, because M3 of the high cell, which carries the divider current, already damps its output.

The fvf_stab testbench breaks each loop at the gate of M2 with a Middlebrook probe, a voltage injection and a current injection in two AC runs, and forms T = (Tv Ti - 1) / (Tv + Ti + 2). The stage is simulated as refcore_open, which is refcore with GH and GL brought out. It is loaded by the cdac in both of its states: converting (DAC = 1, one C_PTAT on each follower) and reset (both C_PTAT on VBEL). ricochet.stability takes the phase margin and the crossover at the first unity crossing.

## Results

From `signoff sim signoff/ricochet.toml fvf_stab --corner tt,ss_cold,ss_hot,ff_hot -j 1` (schematic, mid code). Each cell holds the phase margin in degrees and the crossover in MHz.

| Corner | High, converting | Low, converting | High, reset | Low, reset |
|---|---|---|---|---|
| tt | 70.8 at 39.9 | 71.3 at 51.2 | 93.2 at 48.5 | 60.9 at 39.8 |
| ss_cold | 78.8 at 22.1 | 71.7 at 42.3 | 95.7 at 24.4 | 59.4 at 33.4 |
| ss_hot | 66.0 at 37.2 | 70.1 at 39.0 | 91.4 at 52.4 | 57.6 at 30.7 |
| ff_hot | 68.0 at 58.4 | 71.7 at 59.9 | 92.0 at 76.7 | 61.6 at 46.8 |

The follower_loop row (at least 45 degrees) is met at every lock corner, worst 57.6 degrees at ss_hot. The stage misses the design aim of 40 MHz and 60 degrees at ss 125 C with res and cap high: the low cell in reset crosses at 30.7 MHz with 57.6 degrees, and the high cell converting at 37.2 MHz. No DAC step arrives during reset, so the converting columns are the ones that set dac_step.
