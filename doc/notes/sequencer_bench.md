# Sequencer testbench and event netlist

Icarus 13 returned 1 from `$isunknown` on a concatenation of ten known
zeros, so the reset check failed on a correct design. The testbench packs
the outputs into one vector and tests `^outs !== 1'bx` instead.

## The sequencer in the whole testbench

The whole testbench once ran rtl/ricochet_seq.sv in Icarus through
d_cosim. d_cosim cannot abandon a time step, so when ngspice rejected a
step after the logic had advanced, the Icarus shim printed "Error: time
reversal ... in Icarus Shim VPI" and the run was void (twice in the 63 us
run at ss_cold). The deck now includes build/rtl/ricochet_seq_event.sp,
which `make rtl` writes with ricochet/eventnet.py from the same Yosys
netlist that the power-down testbench runs at transistor level. Each
combinational kit cell becomes a d_lut whose table is the cell's Liberty
function, and each flop a d_dff, with the clear pin on its reset input and
a falling-edge clock inverted. XSPICE event models back up with a rejected
step.

The delays come from sky130_fd_sc_hd__tt_025C_1v80.lib, read at 50 ps input
transition and 3 fF load: the clock-to-Q rise and fall of each flop, and
the largest arc of each gate. The macro's timing does not depend on them,
because every sequencer output is a flop and the slots are 48.8 ns long.

A d_lut takes one delay for both edges. With the Liberty's unequal rise and
fall delays, an input glitch shorter than their difference (two flops on
the same clock edge changing about 40 ps apart, because their clock-to-Q
rise and fall delays differ) left a NOR3 with its rising event still
pending after the falling one had been dropped. That NOR3 enables the wake
count, which then advanced on every clock, and rst never fell in a cut of
the whole deck. With one delay, the events of
every output stay in time order and a glitch passes as a short pulse that
no flop samples. tests/test_eventnet.py runs the event netlist in ngspice
and checks pd, rst, READY and the first chop edge against the clock counts
of the RTL.

## READY

READY rises on the cycle edge after rst falls. On the edge where rst falls
the sequencer registers 0 in place of the comparator's decision, which was
made with x2 held at zero and so depends on the latch's memory (it read 1 at
every corner in the whole deck, while a short deck of int2 held in reset
with the comparator, not kept in the project, read 0 at ss_cold and
ff_hot). That first bit is not flagged valid. tests/seq_tb.sv checks
that pd is released on the second clock after ARSTN, that rst falls 224
clocks (56 cycles) later, that READY follows rst by one cycle, and that the
strobe of the first valid bit came after rst fell.
