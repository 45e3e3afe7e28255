# Dynamic range at ss_hot

The dynamic range row takes the in-band noise from the real-number model at
ss_hot. The model gets ota1's noise from a .noise run of ota1 with its input
network (model/ota.sp), referred to ota1's input at 20 kHz, where the
choppers move it into the band. The part of V_S that reaches ota1's input is
`share`, C_IN over the whole capacitance of a summing node, so ota1's noise
at V_S is its input noise divided by `share`. Every summing node carries
C_IN, C_PTAT, the CTAT caps, the switches and ota1's own input capacitance,
so the input pair sets both the noise and the share that divides it.

The row needs 74 dB, that is at most 7.07 uV of noise in 10 kHz. With the
reference's 42.1 nV/rtHz at V_S unchanged, ota1 may add about 58 nV/rtHz at
V_S.

## Noise of the first cut

Output noise of ota1's devices at ss_hot and 20 kHz, from model/ota.sp as
the drquick run below writes it, with a per-device noise summary added
(schematic ota1 of commit aa40e31). The total is 835 nV/rtHz at the outputs, 14.3 nV/rtHz at ota1's input.

| Group, both sides | Output noise (nV/rtHz) | Part of the noise power |
|---|---:|---:|
| input pair | 493 | 35 % |
| folding sinks, mostly flicker | 439 | 28 % |
| sink degeneration resistors | 351 | 18 % |
| pair degeneration resistors | 247 | 9 % |
| PMOS load resistors | 185 | 5 % |
| everything else | | 5 % |

The pair ran at 81 uA a side with gm of 1.15 mS on 1.0 kOhm of
degeneration, so Gm was 0.54 mS a side. The degeneration bootstraps the
pair's 8.6 pF of gate capacitance down to about 4 pF on the summing node,
but it also divides Gm by 2.15, which raises the input-referred noise of
everything below the pair.

## Attempts

Every row of this table comes from a drquick run at ss_hot: a local
configuration that includes signoff/ricochet.toml and runs the model
bench's block runs and its 2^18-cycle zero-input run, without the
transistor run. The model is fitted from schematic blocks and the extracted
reference core. The attempts are cumulative.

| Attempt | Change | ota1 input (nV/rtHz) | share | ota1 at V_S (nV/rtHz) | dr_db |
|---|---|---:|---:|---:|---:|
| first cut | | 14.32 | 0.1939 | 73.8 | 72.57 |
| 1 | sinks 372.2 x 8 um, NMOS master 20 x 8 um | 13.24 | 0.1939 | 68.3 | 72.86 |
| 2 | as 1, pair length 0.75 um | 13.21 | 0.2380 | 55.5 | 73.98 |
| 3 | as 2, pair degeneration 0.66 kOhm | 12.19 | 0.2319 | 52.6 | 74.25 |

The per-device figures below come from the same model/ota.sp deck with its
noise summary.

1. The sinks get four times the area at the same Vdsat, and the master
   scales with them to keep the mirror ratio. Their flicker noise falls from
   258 to 131 nV/rtHz a device at the outputs, but the share is unchanged and
   the resistors now dominate below the pair, so the row gains only 0.3 dB.
2. Halving the pair's length halves its gate capacitance, and the share
   rises from 0.194 to 0.238. The pair goes deeper into weak inversion, so
   its thermal noise falls from 287 to 247 nV/rtHz a device at the outputs,
   while its flicker noise rises only from 196 to 227 nV/rtHz. The row
   misses by 0.02 dB.
3. Four shorter strips a side (45.9 um in place of 57.4 um) take the pair's
   degeneration from 0.83 to 0.66 kOhm. Gm rises, so the sink, load and
   resistor noise falls at the input faster than the weaker bootstrapping
   lowers the share.

After attempt 3 the NMOS master was raised from 5 to 10 uA (40 x 8 um on half
the resistor) to restore ota1's wake-up, which the larger sinks had slowed
(see Costs). VBN is common to both sinks, so the noise density does not
change. This is the design in cells/ota1.sp.

## Result and margin

The model bench gives the row for the design in cells/ota1.sp
(`signoff sim signoff/ricochet.toml model --corner ss_hot`, model fitted from
schematic blocks and the extracted reference core):

| Figure | Value |
|---|---:|
| ota_density_nv, at ota1's input | 12.20 nV/rtHz |
| ref_density_nv, on VBEH - VBEL | 21.07 nV/rtHz |
| v_n_uv, in 10 kHz | 7.03 uV |
| dr_db | 74.02 dB |
| mean_gap (model_match) | 0.0078 |

The row is met with 0.02 dB to spare. Note that the zero-input run scatters
from one fit to the next even when the noise densities agree. Three drquick
runs with ota1 at 52.58 nV/rtHz at V_S gave 74.25, 74.35 and 74.02 dB
(attempt 3, attempt 3 with the master's junction areas scaled, and the
design with the 10 uA master). Adding the two densities alone predicts
6.74 uV, or 74.4 dB. Any later change in the blocks that feed the model can
therefore move the row by 0.3 dB. If more margin is needed, the pair's
degeneration is the next lever: at 0.58 kOhm (40.2 um strips) ota1 gives
51.1 nV/rtHz at V_S in the model's ota1 deck at ss_hot, against 52.6, for a
further rise of the Gm drop at 60 mV.

## Other rows

Schematic ota1 in every run below, the design in cells/ota1.sp, from
`signoff sim signoff/ricochet.toml BENCH --corner CORNERS` (offset with
`--samples 8`, leak at its own 125 C corners). The first-cut figures come
from doc/notes/ota1_gm.md and doc/notes/ota1_offset.md, made with the same
benches. The first-cut leak figures come from the leak bench's ff_hot and
ss_hot decks with the first-cut ota1 substituted.

| Row or figure | Bench | First cut | Now |
|---|---|---|---|
| ota1_cmfb (deg), tt / ss_cold / ss_hot / ff_hot | ota1_stab | 62.8 / 64.9 / 63.3 / 62.5 | 61.9 / 64.0 / 63.6 / 61.6 |
| ota1 supply current, tt / ss_cold (uA) | ota1_stab | 249.8 / 176.2 | 254.2 / 178.6 |
| wake-up, tt / ss_cold / ss_hot / ff_hot (us) | ota1_stab | 5.2 / 6.9 / 5.5 / 4.5 | 3.9 / 4.9 / 4.7 / 3.7 |
| smallest vds - vdsat, ss_hot (mV) | ota1_stab | 100 | 88 |
| ota_noise_stretch, worst (nV/rtHz) | noise | 14.1 at ss_hot | 11.9 at ss_hot |
| input_share, tt / ss_hot | noise | 0.182 / 0.198 | 0.221 / 0.233 |
| ota_offset, sample sigma at tt (uV) | offset | 221 | 279 |
| ota_offset_chopped, range at tt (uV) | offset | -6.9 to 8.5 | -6.8 to 8.0 |
| Gm at tt (mS) | offset | 0.309 | 0.342 to 0.359 |
| Gm drop at 60 mV, tt (%) | offset | 1.05 | 1.31 to 1.49 |
| burst_drift_cm, ff_hot / ss_hot (mV) | leak | 31.9 / 27.3 | 32.1 / 27.5 |
| burst_drift_dm, ff_hot / ss_hot (mV) | leak | 0.34 / 0.38 | 0.55 / 0.37 |
| main_typical, tt | whole | | -0.0052 |
| active_current, tt (uA) | whole | | 486.6 |
| main_corners, ss_hot | whole | | -0.0088 |

With the 5 uA master of attempt 3 the whole deck read -0.0052 and
482.5 uA at tt and -0.0010 at ss_hot. Each 256-cycle mean moves in steps
of 1/256, so the two ss_hot figures are two bits apart.

The offset sigma at ota1's input grew with the pair's threshold spread, but
the share grew as well, so referred to V_S it is 279 uV / 0.221 = 1.26 mV
at tt, against 1.21 mV before. Three sigma stays below 1 mV at ota1's
input.

## Costs

- The sink gates put about 33 pF on VBN. With the 5 uA master of attempts 1
  to 3, ota1 took 10.0 us to settle after power-down release at ss_cold
  (ota1_stab.t_wake_us), against 10.9 us of reset. The 10 uA master brings
  it to 4.9 us for about 4 uA more supply current at tt, which puts ota1
  slightly above its 250 uA budget.
- The PMOS cascodes keep 88 mV of vds - vdsat at ss_hot, below the 100 mV
  that doc/notes/ota1_saturation.md keeps at the lock corners. The crossed
  corners were not run.
- The Gm drop at 60 mV grows by about a quarter with the lower degeneration.
