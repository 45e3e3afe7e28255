# Gain shortfall at -35 mV, ss_cold, highest-TC code

On the first cut, every 256-cycle window that started on one of the first
ten DSTB pulses read -0.5000 to -0.5078 at -35 mV, ss_cold and the highest-TC
code, against an ideal -0.5173: a steady shortfall of 2 to 3 %.

## Rerun on the repaired design

The case was run again after the follower stage was rebuilt, the DAC pair
made break-before-make and READY moved to the first bit decided after rst
fell. The deck was benches/whole.sp with only its sources changed: VSP and
VSN at 82.5 and 117.5 mV (V_S = -35 mV) and every trim pin high
(TRIMC = 15, TRIMF = 7, the highest TC at tt). It ran through
`signoff sim` at ss_cold on a configuration that includes
signoff/ricochet.toml and adds that deck, so the reference core is the
extracted one and the other blocks are schematics.

| Window start (DSTB pulse after READY) | Bitstream mean | V_S / V_REF | Ratio |
|---|---|---|---|
| 0 to 2, 4 to 9 | -0.33594 | -0.34376 | 0.977 |
| 3 | -0.32812 | -0.34376 | 0.955 |

V_REF was 101.8 mV, sampled in slot s3 of each cycle. Nine of the ten
windows sit one step of the 256-cycle mean (0.0078) short of the ideal and
one window sits two steps short, so the steady shortfall of about 2 % is
still there after those three repairs. Its cause is not found. Not yet
checked are a difference between the weights of the input path and the DAC
path at the summing node that the capacitor values alone do not show, and
the finite gain of the first integrator, whose summing nodes now carry about
11 pF a side. The full-scale runs (+50 and -50 mV at ss_cold with
this code) are the next step, and the item stays in signoff/pending.

## After the full-scale record and the first-bit change

The full-scale record on the same code at ss_cold (doc/notes/fullscale.md,
before the change below) read 3.2 % short at +50 mV and 1.6 % short at
-50 mV on the transistors, and the model read 1.7 % short at +50 mV and
0.2 % short at -50 mV. The model has no mismatch between the input and DAC
paths beyond the simulator's capacitor values, so part of a shortfall of one
step comes from where a 256-cycle window ends on the loop's state.

The sequencer then stopped feeding back the comparator's decision from the
last reset cycle, which had been 1 at every corner (doc/notes/sequencer_bench.md).
In the clean-clone sign-off run that followed, main_corners moved from
-0.0052, -0.0034, -0.0088 and -0.0047 (tt, ss_cold, ss_hot, ff_hot) to
+0.0026, -0.0034, -0.0010 and +0.0031 at +20 mV, so the steady negative
error at +20 mV is gone. The -35 mV case and the full-scale record were not
run again after the change, so the item stays open.
