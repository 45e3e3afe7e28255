# Wake-up timing and READY

## Sequence

EN rising closes the header, and the clock gate passes the first full CLK
period after the gate latch has taken EN. Counting the rising edges of CLKG
from that first one (edge 1):

| Edge | Event |
|---|---|
| 1 | the synchroniser's first stage (dfrtp) takes VDD |
| falling edge after 1 | the second stage (dfrtn) releases ARSTN, half a period from both neighbouring rising edges |
| 2 | sync[0] of ricochet_seq |
| 3 | pd falls (pd_n = sync[1]) |
| 227 | rst falls after 56 cycles of the wake count, the chop counter starts |
| 231 | the first bit decided after rst fell is registered, READY rises |

Edge 231 comes 230 periods after edge 1, 11.230 us, and edge 1 comes up to
one period after EN, so READY follows EN by 11.23 to 11.28 us plus the
driver delays. In the whole testbench EN crosses half of VDD at 0.501 us,
edge 1 comes at 508.3 ns, and READY rose at 11.743 to 11.746 us at tt,
ss_cold, ss_hot and ff_hot, that is 11.24 us after EN.

## Reset removal

The earlier synchroniser released ARSTN from its second rising-edge stage,
30 to 35 ps after the CLKG edge that also clocked ricochet_seq. That is
inside the flops' removal window, so whether sync[0] took that edge or the
next depended on the corner and on the simulator's time steps (one more
clock at ff_hot than at tt in the d_cosim runs, and one clock of change
when only xtrtol changed). The second stage now takes the falling edge of
CLKG, which leaves about 24 ns of recovery and removal margin on both
sides at every corner.

## READY four periods early at ff_hot

The power-down testbench at ff_hot read READY 10.92 us after EN against
11.12 us at tt and ss. Its waveforms, rerun with the earlier drivers and
sequencer and the same deck, show a normal start: ARSTN, sync[0] and pd
follow the edges in the table above. rst then fell 220 CLK periods after pd
in place of 224, so the wake count had advanced once more than the clock
allowed.

The cause is the truncation-error control of the transient, not the
circuit. The power-down testbench has no XSPICE model, so ngspice keeps its
default trtol of 7. The kit flops of the transistor-level sequencer switch
their internal clock nodes within tens of picoseconds after a sharp edge of
CLKG, and with trtol=7 the time step across the falling edge is long enough
for the integration to ring, which the flop takes as a clock. With the
present drivers, whose CLKG edges are sharper, every flop of the sequencer
also switched on the falling edge of CLKG at ff_hot, and READY came 5.54 us
after EN. The testbench now sets trtol=1.

The effect was isolated on one sky130_fd_sc_hd__dfrtp_1 wired as a toggle
flop, at ff_hot, clocked through the drivers' CLKG buffer. Ten rising edges
of its output should take 18.43 clock periods.

| Transient settings | Periods to the tenth rise |
|---|---|
| trapezoidal, trtol=7, steps up to 10 ns | 9.43 (toggles on both edges) |
| trapezoidal, trtol=7, steps up to 1 ns | 9.43 |
| trapezoidal, trtol=7, steps up to 0.2 ns | 18.43 |
| Gear, trtol=7, steps up to 10 ns | 17.43 (one extra toggle) |
| trapezoidal, trtol=1, steps up to 10 ns | 18.43 |
| Gear, trtol=1, steps up to 10 ns | 18.43 |
| trapezoidal, trtol=7, kit clkbuf_4 as the clock buffer | 11.43 |
| trapezoidal, trtol=7, the 1 ns source ramp on CLK directly | 18.42 |

On the whole power-down testbench at ff_hot, Gear with trtol=7 still left
READY missing within the 19.6 us run, while trtol=1 restores the count (see
the results below). The earlier drivers and sequencer, rerun at ff_hot with
trtol=1 and nothing else changed, gave READY 11.118 us after EN, the same
as at tt and ss, where trtol=7 had given 10.923 us. A deck of the drivers and the sequencer alone at ff_hot
took 79.9 s with trtol=1 against 76.3 s with trtol=7 for 0.9 us.

The whole testbench is not affected in the same way. Its sequencer is made
of event models, and its only transistor-level flops are the synchroniser
(whose D input is constant once EN is high) and the clock gate latch (whose
gate input is constant), so an extra clock changes nothing there.

## Results

Each row is one run of `signoff sim signoff/ricochet.toml ipd --corner
CORNER` at 125 C, schematic, with the sequencer's gate netlist at
transistor level and trtol=1.

| Corner | READY after EN (wake_sequence, 11.0 to 11.3 us) | Power-down current (pd_current, 5 uA) | User time |
|---|---|---|---|
| tt | 11.262 us | 0.154 uA | 1499 s |
| ss_cold | 11.263 us | 0.042 uA | 1306 s |
| ss_hot | 11.263 us | 0.042 uA | 1281 s |
| ff_hot | 11.262 us | 0.938 uA | 1560 s |

ss_cold and ss_hot are the same conditions here, because the row runs every
corner at 125 C.
