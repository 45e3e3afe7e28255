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

## Results of the earlier power-down testbench

Each row is one run of the earlier ipd deck (EN low for 8 us, then the
whole 56-cycle count) by `signoff sim signoff/ricochet.toml ipd --corner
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

## Power-up at transistor level

That deck cost 26 to 43 minutes of one thread a corner, most of it in the
kit cells of the sequencer, which take about 90 s of one thread per
simulated microsecond once the logic rail is up (about 6 Newton iterations
a time point). Four corners of it alone exceeded the budget of the whole
sign-off run, so the work is now split three ways:

| Bench | What runs | Rows |
|---|---|---|
| ipd | the whole macro with the gate netlist, EN low for 3.1 us, the mean supply current over 41 CLK periods from 1 us | pd_current |
| powerup | the drivers and the gate netlist at transistor level, EN rising at 0.3 us from power-down with the logic rail cut, 1.5 us, trtol=1; the analog blocks are replaced by the gate capacitance of the switches they present to each driver | powerup_reset, powerup_first_strobe, powerup_strobe_period |
| whole | the whole macro with the sequencer as event models of the same gate netlist | wake_sequence |

The operating point of ipd is the power-down state, and its mean from 1 to
3 us agreed with the mean from 4 to 8 us of the earlier deck within 0.04 %
at ff_hot and 0.2 % at tt.

powerup checks at transistor level what the full count used to: every flop
of the gate netlist is in reset when ARSTN rises (powerup_reset), the first
strobe comes on the fifth rising edge of CLKG after ARSTN rises, 256 ns
after EN in this deck (powerup_first_strobe, 235 to 280 ns, so one clock
early or late fails), and the strobes come four CLK periods apart
(powerup_strobe_period, 193 to 198 ns, so a flop that clocks on both edges
fails). Run by `signoff sim signoff/ricochet.toml powerup` on every corner
at its own temperature:

| Corner | ARSTN after EN | Flops set at release | First strobe after EN | Strobe period |
|---|---|---|---|---|
| tt | 37.9 ns | 0 | 257.2 ns | 195.31 ns |
| ss_cold | 38.4 ns | 0 | 257.7 ns | 195.31 ns |
| ss_hot | 38.3 ns | 0 | 257.6 ns | 195.31 ns |
| ff_hot | 37.7 ns | 0 | 257.1 ns | 195.31 ns |

The 56-cycle count itself is no longer run at transistor level. READY
after EN comes from the whole deck, whose sequencer is built from the same
Yosys netlist with the kit's typical delays: 11.243 to 11.245 us at
ss_cold, ss_hot and ff_hot on the 49-transistor extraction
(doc/notes/whole_runtime.md), against 11.262 to 11.263 us from the
transistor-level count above. The difference is where EN falls in the CLK
period: the first CLK edge comes 7 ns after EN in the whole deck and 27 ns
after it in the earlier ipd deck, which started the count 19 ns later.
