# Comparator decisions against the input

On the model bench's comparator ramp (model/cmp.sp), the comparator decided
against the sign of its input up to 13.8 mV from its threshold at ff_hot.
P, Q, ON and OP are all precharged to VDD before every strobe, so the latch
carries no memory from one decision to the next. The cause is the
simulator's time step, not the circuit, and the cell is unchanged.

Every figure below comes from the comparator's schematic on the ramp of the
cmp bench (0.5 mV a strobe in INP - INN, from -24.25 to +24.25 mV and back,
about ota2's output common mode at the corner), unless another input is
named. inverted_mv is the widest input beyond +-1 mV that was decided
against its sign.

## Cause

After the strobe, P and Q fall from VDD to about 0.6 V within 0.1 ns and the
cross-coupled pair regenerates within another 0.2 ns. With ngspice's default
trtol of 7, the step control accepted a single step of 0.33 ns across the
strobe edge at tt, in which STROBE rose from 0.05 to 1.68 V, P and Q fell to
0.6 V and ON and OP parted. Over a step that long the node capacitances
barely weigh against the device currents, so the step solves nearly the
static equations of the latch. Once the loop gain of the cross-coupled pair
exceeds one, the static response to an input imbalance has the opposite
sign, and the step can land on the wrong side.

The decision therefore follows the step size, not the input:

- With +5 mV and -5 mV held across a strobe at ff_hot, after a decision of
  the other sign, a maximum step of 1, 5 and 20 ps decided both correctly,
  100 ps decided both wrong, 300 ps both right and 1 ns both wrong. Held at
  the same sign, with 5 ps, both were right.
- With Gear integration and the coarse steps of the whole deck, every
  decision on the ramp was inverted at tt and ff_hot (23.8 mV).
- A slower edge on the tail's gate lets the step control take longer steps,
  and it widened the inverted band under coarse steps, while the same cell
  with trtol=1 decided every strobe correctly at tt and ff_hot.

| Integration | tt | ss_cold | ss_hot | ff_hot |
|---|---:|---:|---:|---:|
| trtol 7, 1 ns cap, as model/cmp.sp was | 2.26 | 1.74 | 0 | 13.76 |
| trtol 7, 20 ns cap, as the whole deck | 20.7 | 0 | 23.7 | 19.7 |
| trtol 1, 1 ns cap, the cmp bench | 0 | 0 | 0 | 0 |
| trtol 1, 50 ps cap | 0 | 0 | 0 | 0 (20 ps cap) |

The table gives inverted_mv in mV. The first and third rows are the cmp
bench before and after trtol was set
(`signoff sim signoff/ricochet.toml cmp --corner CORNER`). The other rows
are the same ramp deck with only the integration changed, run outside the
bench; the runs with a 20 or 50 ps cap took 6 to 11 minutes each. The second
row was run with signoff's ngspice settings (ngbehavior=hsa), and the last
row and the held inputs above without them. Run both ways, the second row's
ff_hot figure moved from 19.7 to 23.3 mV without them, and the last row read
0 at tt and ff_hot with them, as without.

## Attempts on the cell

Before the cause was clear, the tail was resized to make the coarse steps
decide correctly. Each attempt was run on the ramp with trtol 7 and a 20 ns
cap, where the unchanged cell inverts most, at the corners listed.

| Attempt | inverted_mv, trtol 7 and 20 ns cap | with trtol 1 |
|---|---|---|
| tail 0.5 x 0.5 um in place of 2 x 0.15 um | 5.76 tt, 1.74 ss_cold, 0 ss_hot, 0 ff_hot | 0 at all four |
| tail 1 x 0.15 um | 23.7 ff_hot | not run |
| tail 0.42 x 1 um | 10.8 tt, 8.76 ss_hot | not run |
| tail 0.42 x 2 um | 9.26 tt, 3.24 ss_hot | not run |
| tail gate through an inverter with a 0.42 x 2 um PMOS | 12.3 tt | not run |
| the same with a 0.42 x 8 um PMOS | 23.7 tt | 0 tt, 0 ff_hot |

No sizing made the coarse steps decide correctly at every corner, because
the outcome is set by the integration error, and every variant run with
trtol 1 decided correctly. These runs were made without signoff's ngspice
settings.

## Fix

Both comparator ramps set trtol to 1: the cmp bench's ramp
(benches/cmp_ramp.sp) and the model's comparator ramp (model/cmp.sp). The
cmp ramp then took 28 s at ff_hot against 25 s before.
The model's fitted thresholds moved to +0.25 mV at tt and -0.25 mV at the
other lock corners, within one ramp step of zero. The model bench at ss_hot
(`signoff sim signoff/ricochet.toml model --corner ss_hot`, extracted core
with the other blocks as schematics) then fitted -0.253 mV with no decision
against the input, and read dr_db of 75.73 dB against the limit of 74 dB.

## The whole deck

The whole deck runs with trtol 7 (through xtrtol) and a 20 ns cap, the
setting of the second row of the table, but there the strobe comes through
the drivers from the sequencer's event models, and the steps differ from
the ramp's. A copy of the whole deck at ff_hot, cut at 32 us and saving x2,
STROBE and CMP, made 102 decisions after READY with x2 at 21.7 mV rms. Of
the 100 beyond +-1 mV, none was against the sign of x2. It ran with the
whole deck's own integration settings and signoff's ngspice settings, on
the extracted core with the other blocks as schematics, outside the bench.
At ff_hot the loop on the transistors therefore showed no band, and x2
stayed near the 22 mV rms that the model gives without one.

The whole bench now saves x2, so every corner can be read from its own run.
In the clean-clone CI run of signoff/ricochet.toml, x2 in the middle of s3
(ricochet/whole.py, cycle_states) was set against the bit that DOUT shows in
the next cycle (read_bits), over the 255 cycle pairs after READY:

| Corner | x2 rms (mV) | Decisions beyond +-1 mV | Against the sign of x2 |
|---|---:|---:|---:|
| tt | 17.5 | 245 | 0 |
| ss_cold | 16.8 | 250 | 0 |
| ss_hot | 17.7 | 246 | 0 |
| ff_hot | 21.7 | 249 | 0 |

So the loop on the transistors decides with the sign of x2 at every lock
corner, although its deck keeps trtol 7. This was read from the saved
waveforms, not judged by a row.

## Planted fault

tests/faults/cmp_pair_mismatch.patch draws the INP device of the input pair
10 % narrower than the INN device. The cmp bench then read inverted_mv of
9.26 mV at tt (`signoff sim signoff/ricochet.toml cmp --corner tt` with the
patch applied), and the same ramp deck outside the bench read 12.76 mV at
ff_hot.
