# Run time of the sign-off

All of `signoff run signoff/ricochet.toml` must fit in 120 minutes of one
thread before the model bench is added (180 with it), so that CI also ends
on a machine with two cores. With the reference core drawn and extracted
the clean-clone run took 242 to 296 minutes of one thread. Most of it was
the power-down deck, which ran the whole 56-cycle wake count with the
sequencer's kit cells at transistor level, and the whole deck, whose
extracted core turned every drawn finger into a transistor.

With the changes below, the clean-clone CI run on 8 cores took 4,488 s of
user time for `signoff run signoff/ricochet.toml` (75 minutes of one thread,
16 minutes of wall time) and 51 s for signoff/refcore.toml. Its four whole
runs took 689 to 853 s each by their logs' start and end.

## Per bench

Each figure is the user time of `/usr/bin/time signoff sim
signoff/ricochet.toml BENCH --out build/run-NAME -j N` over every corner,
temperature and sample of the bench's rows, measured while other
simulations shared the eight cores, so the figures are upper ones. The
"before" column was measured on the 140-transistor extraction of the core,
the "after" column on the 49-transistor one.

| Bench | Runs | Before | After | What changed |
|---|---|---|---|---|
| ipd | 4 | 7358 s | 226 s | EN stays low, 3.1 us in place of 19.6 us |
| powerup | 4 | | 462 s | new: reset release and first strobes at transistor level (doc/notes/wake_timing.md) |
| whole | 4 | 998 s at tt alone, 20 to 27 minutes a corner in CI | 696 to 875 s a corner | 49 transistors in the extracted core (doc/notes/whole_runtime.md) |
| dacstep | 8 | 1488 s | 540 s | time step capped at 0.2 ns instead of the 0.1 ns output step, and the 49-transistor core |
| tc | 9 | 595 s | 83 s | 16 select settings in place of 128 codes |
| wake and refop | 16 | 260 s | 167 s | the 49-transistor core |
| offset | 8 | 110 s | | unchanged |
| leak | 4 | 52 s | | unchanged |
| ota1_stab, ota2_stab, fvf_stab, bias_start, noise | 4 each | 35 s in all | | unchanged |

## What was changed and what it costs

The power-down current needs the whole macro only with EN low. The
operating point is the power-down state, and the mean supply current from
1 to 3 us matched the mean from 4 to 8 us within 0.2 % at tt and 0.04 % at
ff_hot, so ipd now stops at 3.1 us. READY after EN (wake_sequence) is read
from the whole deck, whose sequencer is the event model of the same gate
netlist. The transistor-level check of the power return stays, in a short
deck of the drivers and the gate netlist (powerup). The 56-cycle count
itself is no longer run at transistor level in CI.

tc simulated the reference over temperature for each of the 128 codes. VCTP
depends on TRIMC alone and VCTN on TRIMF alone, so 16 runs (coarse code k
with fine code k mod 8) hold every tap, and each code takes VCTP, VBEH and
VBEL from its coarse run and VCTN from its fine run. The bench stops when
VBEH or VBEL differ by more than 10 uV between runs, which would mean that
the selects load the core. Over the nine runs of the tc rows the largest
difference was 2.0 uV, at one temperature of one sample, where separate DC
solutions differ by Newton's tolerance; the systematic part was 12 nV at
125 C. At tt tc_min and tc_max read 0.34865 and 0.4343 %/C as before, and
the gap 7.582 against 7.580 ppm/C.

dacstep capped its time step at its 0.1 ns output step. The decks that
signoff wrote for the 140-transistor extraction were rerun with ngspice
directly and other caps. A cap of 0.2 ns read 0.1 to 0.5 uV above a cap of
0.05 ns at tt 125 C (33.7 against 33.4 uV), ff_hot 125 C (6.5 against
6.4 uV) and ss -40 C (149.8 against 149.3 uV), against 0.0 to 0.1 uV for
the 0.1 ns cap, in 55 to 66 % of its time. The ss runs lacked signoff's
start-up file and read about 4 uV above signoff's own run of that deck
(145.1 uV), so only the differences between them count.

No tolerance of the whole deck was relaxed. Its Newton iterations per time
point (5.7 on a 5 us cut at tt) did not change with abstol=1e-10 or
vntol=1e-5, and Gear integration took 40 % more time points.

## Not reached

The whole deck stays above the 10-minute aim at every corner. ss_cold and
ss_hot run the same conditions wherever a row sets its temperature
(dacstep, wake, refop, ipd), because the two corners differ only in
temperature; those runs are repeated by signoff as the lock's rows ask.

## With the model bench

The model bench ran the whole deck at every corner beside its block runs and
its model runs, and the model's planted fault ran it once more at ss_hot, so
a sign-off run held nine whole runs. The first clean-clone run with it took
11,040 s of user time for signoff/ricochet.toml (184 minutes of one thread),
over the plan's 180 minutes, on a day when every bench ran 30 to 40 % slower
than in the runs above. With the whole deck's step capped at 20 ns and its
stop moved to 62.5 us (doc/notes/whole_runtime.md), the next clean-clone
run took 9,958 s (166 minutes) of user time and 35 minutes of wall time on
8 cores.
A second clean-clone run of the same benches, after a change that only
removed an unused register copy from the model, took 11,087 s (185 minutes)
and 37 minutes of wall time with the same figures, so the total moves by
about 11 % with the machine's speed and the 180-minute budget is not met
reliably. It stands in signoff/pending.

## Whole deck once a corner

The whole bench now runs the whole deck, fits the model from the block runs
at the same corner (about 20 s) and prints mean_gap against its own
transistor run, which is what model_match reads. The model bench keeps its
block runs and its 2^18-cycle noise run and no longer runs the whole deck,
and neither does the model's planted fault. A sign-off run therefore holds
four whole runs in place of nine. The clean-clone total has not been
measured again since this change.

## Where the time goes

The clean-clone CI run of the core with the 5.9 pF emitter capacitors and
the 1.41 um degeneration resistors took 11,868 s of user time for
signoff/ricochet.toml. Each bench's share below is the time from the first
to the last file written in each of its run folders, summed over the
folders. Every run is one ngspice thread, so wall time on a core of its own
is close to its user time. The sum is 11,765 s, within 1 % of the user
time. The planted faults (about 80 s of wall time) are not in it.

| Bench | Run folders | Sum (s) | Longest (s) |
|---|---:|---:|---:|
| whole | 4 | 6,376 | 1,751 |
| dacstep | 8 | 2,301 | 307 |
| ipd | 4 | 877 | 307 |
| wake | 8 | 638 | 99 |
| powerup | 4 | 595 | 180 |
| tc | 12 | 217 | 32 |
| flow | 1 | 161 | 161 |
| offset | 8 | 130 | 23 |
| cmp | 4 | 125 | 40 |
| refop | 12 | 113 | 13 |
| leak | 4 | 101 | 32 |
| model | 1 | 78 | 78 |
| the stability, startup, noise and logic benches | 21 | 55 | 4 |

The four whole decks take 54 % of the run, and the other benches 5,389 s.
dacstep and wake, which carry ota1 and C_INT on the summing nodes, take
2,939 s of it. With those as they are, the plan's 120 minutes
(7,200 s) needs the whole deck within 450 s a corner (4 x 450 s + 5,389 s =
7,189 s).

## With the step train in dacstep

dacstep now runs the mid code, code 0 and code 127, each on a train of
thirteen DAC steps (5.35 us at a 0.2 ns cap), in place of two single-step
runs of 4 us. The clean-clone CI run on the core with 3.6 pF emitter
capacitors took 17,804 s of user time for signoff/ricochet.toml (297
minutes of one thread, 51 minutes of wall time on 8 cores) and 120 s for
signoff/refcore.toml. Taken as above from the first to the last file of each
run folder, dacstep's eight folders took 9,098 s (at most 1,210 s) and the
four whole decks 5,903 s (at most 1,621 s). The other benches were not
timed one by one in this run. The budget is not met and stands in
signoff/pending.
