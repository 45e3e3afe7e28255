# whole: run time of the whole-macro deck

The whole deck simulates 63.5 us of the macro at transistor level, with the
sequencer as XSPICE event models. Its cost is device evaluation, about
0.05 s of one thread per transistor per simulated microsecond, at time
points about 1 ns apart around the switching edges.

| Corner | User time of `signoff sim signoff/ricochet.toml whole` | mean_error | i_active_ua |
|---|---|---|---|
| tt | 703.9 s (11.7 min) | -0.0046 | 438.4 |
| ss_cold | 614.1 s (10.2 min) | -0.0116 | 319.2 |
| ss_hot | 572.3 s (9.5 min) | -0.0111 | 453.3 |
| ff_hot | 840.4 s (14.0 min) | -0.0034 | 630.4 |

The times are the user time that `/usr/bin/time -v` reported around each
run, with up to four such runs and other simulations sharing the 8 cores,
so they are upper figures. The deck took 29 to 32 minutes a corner when the
sequencer ran in Icarus through d_cosim and the drivers held about 190
transistors in kit cells.

Three changes brought it down. The drivers are hand-drawn except for the
clock gate latch and the synchroniser flops (212 transistors, see
drivers_delay_cells.md). The sequencer runs as d_lut and d_dff models in
ngspice's own event simulator, with no co-simulation. The deck keeps
`option xtrtol=7`, because any XSPICE model makes ngspice cut trtol from 7
to 1, which roughly triples the number of time points.

No tolerance was relaxed. On a cut of the deck (tt, wake count shortened to
4 cycles, 8.5 us, run with ngspice directly), reltol=2e-3 took 8517 time
points against 12097 but the same user time (75.5 s against 76.3 s),
because each point needed more iterations. Bridge edges of 0.3 ns in place
of 0.1 ns left the count of time points at 11988. Neither is used.

The mean error of a 256-cycle window moves in steps of 2/256 = 0.0078 with
the cycle on which the window starts. In the ss_hot run the window that
starts on READY reads -0.0111, and windows starting one to seven cycles
later read -0.0034 to +0.0044. The earlier READY, one cycle sooner, gave
-0.0033 at ss_hot for the same reason.

## On the extracted core

Once refcore was drawn, the whole deck simulates its extraction, in which
each finger of a drawn device is a transistor of its own: 140 in place of
the schematic's 19. Run alone on the machine,
`/usr/bin/time signoff sim signoff/ricochet.toml whole --corner tt` took
998 s of user time (16.6 minutes), over the 15-minute bound, for the same
mean_error (-0.0049) as in the clean-clone CI run. In that CI run, with
eight simulations sharing the cores, each whole run took 20 to 27 minutes of
one thread by its process time.

The core was then redrawn with fewer, wider fingers, and its extraction holds
49 transistors (doc/notes/refcore-layout.md). Run at the same time as the
same deck on the 140-transistor extraction,
`/usr/bin/time -v signoff sim signoff/ricochet.toml whole --corner tt -j 1`
took 875.3 s of user time (14.6 minutes) against 1021.5 s, with mean_error
-0.0052 against -0.0049. An earlier run of the wide fingers beside other
simulations on all eight cores took 1036.8 s, so user time follows the
machine's load and only runs made together compare.

The other three corners on the 49-transistor extraction, each run as
`/usr/bin/time signoff sim signoff/ricochet.toml whole --corner CORNER -j 1`
beside five other simulations on the eight cores:

| Corner | User time | mean_error | READY after EN (wake_sequence) |
|---|---|---|---|
| ss_cold | 760.1 s (12.7 min) | -0.0034 | 11.245 us |
| ss_hot | 695.6 s (11.6 min) | -0.0088 | 11.244 us |
| ff_hot | 841.1 s (14.0 min) | -0.0047 | 11.243 us |

Every corner is now inside the 15-minute bound, and none reaches the
10-minute aim. ss_cold read -0.0034 here against -0.0109 in the last
clean-clone run on the 140-transistor extraction. A 256-cycle window's mean
moves in steps of 0.0078 with the cycle it starts on (see above); the change
was not traced further.

## Step cap of 20 ns

The model bench then ran the whole deck at every corner as well, and the
model's fault ran it once more, so a sign-off run held nine whole runs. The first
clean-clone run with the model bench took 11,040 s of user time for
signoff/ricochet.toml, over the plan's 180 minutes, on a day when the same
benches ran 30 to 40 % slower than in the runs above (dacstep 105 s a run
against 61 to 75 s, and the whole deck at tt 1,124 s).

The deck was then run with its step capped at 20 ns in place of 10 ns, at
every corner, beside the 10 ns deck at tt on the same eight cores
(`signoff sim` of a copy of the deck):

| Corner | mean_error, 10 ns cap (sign-off run) | mean_error, 20 ns cap | User time, 20 ns cap |
|---|---|---|---|
| tt | +0.0026332 | +0.0026401 | 1,027 s (10 ns: 1,124 s) |
| ss_cold | -0.0033830 | -0.0033909 | 950 s |
| ss_hot | -0.0010338 | -0.0010221 | 861 s |
| ff_hot | +0.0030676 | +0.0030706 | 1,108 s |

The mean error moved by less than 1e-5 and active_current by 0.08 uA, so
the deck now caps its step at 20 ns. It also stops at 62.5 us in place of
63.5 us, 0.75 us after the last of the 256 cycles ends.

## The rebuilt reference core

In the clean-clone CI run on the rebuilt core the whole deck took 2,047 to 2,534 s of wall time a corner, with the other benches running beside it. A 16 us cut of the deck (the reset count and the first converting cycles at tt, `tran 1n 16u`) took 598 s of one thread on the rebuilt core and 554 s on the previous core on the same day, with a similar load on the machine. The extracted core now holds 121 pnp units, about 8 % more time, and the rest of the rise against the 689 to 1,108 s recorded earlier is the machine's speed that day. The 15-minute bound and the 10-minute aim are not met (whole_runtime in signoff/pending).

## Integrator states for the replay

The deck now also saves phi1 and both integrators' outputs (x1p, x1n, x2p,
x2n) and writes them with the other sampled waveforms, with no added time
points. `/usr/bin/time -v signoff sim signoff/ricochet.toml whole --corner tt`
took 2,110 s of user time and 2,199 s of wall time, and the same command at
ff_hot 2,165 s and 2,219 s, each beside one other whole run and the
machine's other simulations. The wall times lie within the 2,047 to 2,534 s
a corner of the last clean-clone run. ss_cold and ss_hot, run side by side
afterwards, took 1,472 and 1,376 s of user time (1,473
and 1,378 s of wall time). No
run without the saved vectors was made beside them, so their own cost is
not measured.

## The core with the halved divider

In the clean-clone CI run of the core with the halved divider, with the integrator states saved, the four whole decks ran side by side, each on a core of its own, with the other benches on the remaining cores. From the deck's start to its output file they took 2,044 s at tt, 1,815 s at ss_cold, 1,669 s at ss_hot and 2,076 s at ff_hot. signoff/ricochet.toml took 12,498 s of user time in all. An earlier CI run of the same core, with three more whole decks from other work on the machine, ran two of its decks past the bench's 60-minute limit, so the whole bench needs a core of its own to finish in time.
