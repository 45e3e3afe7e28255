# Logic testbench of the sequencer

The logic testbench runs rtl/ricochet_seq.sv in Icarus between a
behavioural copy of the macro's drivers (model/ricochet_drivers.sv) and the
real-number model of the modulator (model/ricochet_model.sv). The drivers
gate CLK with a latch on EN, release ARSTN through the two-stage
synchroniser (rising edge, then falling edge of CLKG) and clamp pd, rst and
READY while ARSTN is low. The model closes the loop through cmp with V_S at
+20 mV and its default parameters. You can give vvp `+v_s=` to change V_S.

You run it with `make logic`, or with
`signoff sim signoff/ricochet.toml logic` for the rows. benches/logic.py
compiles both testbenches with `iverilog -g2012`, runs them with vvp and
prints two figures:

| Figure | Row | Testbench |
|---|---|---|
| failures | logic_bench | benches/logic_tb.sv |
| x_outputs | logic_reset | benches/logic_reset_tb.sv |

The command exits non-zero when a compilation or a simulation fails, or when
a testbench does not print its figure exactly once as a whole number.
ricochet/logic.py reads the figures and is tested in tests/test_logic.py.

## Checks of normal operation

The reference is a count of rising CLKG edges from the rise of ARSTN. pd is
released on edge 2, which starts s0, so the slot after edge n is
(n - 2) mod 4. Note that doc/notes/wake_timing.md numbers the edges from the
first CLKG edge, one earlier. The outputs are compared with the count at
every falling CLK edge, in the middle of a slot.

| Check | Expected |
|---|---|
| pd_n | high from edge 2 |
| phi1, phi2, strobe | high in s1, s2 and s3 only, never two at once |
| rst_n | high from edge 226, after 56 cycles (224 clocks) of the wake count |
| ch | toggles 128 cycles (512 clocks) after rst falls and every 128 cycles after that |
| dout | 0 for the cycle that starts as rst falls, then the comparator's output sampled as s3 of the previous cycle ends |
| READY | high exactly when dout holds a bit decided with pd and rst both released |
| dac | dout XOR ch at every check |
| DSTB | at most one slot a cycle, none before the first bit is registered, and exactly one in each cycle with READY |
| each wake | pd at edge 2, rst at 226, READY at 230 and 11.23 to 11.29 us after EN, first chop edge at 738, and the same counts in a later wake |
| bitstream | the valid bits take both values |

EN rises three times. The first burst lasts 90 us with EN rising while CLK
is low, and sees three chop edges. The second is cut after 6 us, during the
wake count, and must release neither rst nor READY. The third repeats the
first with EN rising while CLK is high. When EN falls, ARSTN and every
output of ricochet_seq, as well as the clamped pd_n, rst_n and READY, must be
low 0.5 ns later and at every check while ARSTN stays low.

Each failed comparison adds one to failures, and the first ten are printed
with their time.

## Reset test

The reset test powers the sequencer up nine times, first with every flop X
and then eight times with random bits. benches/logic.py lists the flops of
the RTL (every name assigned with `<=`) and writes a task into the run
folder that sets each of them through a hierarchical reference, to X or to
`$urandom` bits. The drivers' two synchroniser flops are filled in the same
way.

At each power-up, EN is set to X while CLK is high, the flops are filled,
and EN is driven low 1 ns later, which asserts ARSTN. CLK must be high here
because the gate latch is then closed, so CLKG stays low while EN is X. EN
rises 1 us later and stays high for 40 us, past READY and the first chop
edge. The ten outputs of ricochet_seq are checked for X or Z right after EN
is driven low and at every falling CLK edge. x_outputs is the number of
outputs that were unknown at least once, summed over the nine power-ups.

Note that a synchroniser filled with 0 gives ARSTN no falling edge. The
sequencer's flops then keep their random bits until the first CLKG edge,
which comes while ARSTN is still low and resets them.

## What it does not check

- Timing. The RTL runs with zero delays at one corner. The gate netlist's
  timing is judged by the whole bench (event models) and by powerup
  (transistor level) at every corner.
- The drivers themselves. The testbench's copy follows model/model_bench.sv,
  not cells/drivers.sp.
- The modulator's accuracy. The model only supplies a comparator output that
  the bits must follow, at one input (+20 mV).
- State that is not assigned with `<=`. Such state starts X in the first
  power-up only.
- EN pulses shorter than a CLK period and metastability of the synchroniser.

tests/seq_tb.sv checks a subset of the same sequence with a random
comparator and stays as the quick pytest check.

## Results

`signoff sim signoff/ricochet.toml logic --out build/run-logic` printed
failures = 0 and x_outputs = 0, and met both rows at tt. READY came 11.245 us
and 11.269 us after EN in the two full bursts, and 443 of the 807 valid bits
were ones. The command takes 0.8 s of CPU time.

The planted fault tests/faults/chop_from_pd.patch runs the chop counter from
the release of pd. Applied to a copy of the project, it moves the first chop
edge to CLKG edge 514, 72 cycles after rst falls, and the testbench printed
failures = 1346 (x_outputs = 0). The faults check of signoff/ricochet.toml
was not run, because its run without the fault simulates every row of the
specification. It was run instead on a configuration that holds only the
limits, the logic bench and this fault, where it reported the fault caught by
spec:logic_bench (1346, at most 0, at tt) in 3.4 s.
