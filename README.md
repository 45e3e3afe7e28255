# ricochet-shunt

ricochet-shunt is a duty-cycled readout macro for the copper shunt of an
automotive battery monitor, drawn at transistor level on SKY130 for 1.62 to
1.98 V and -40 to 125 C. A second-order single-bit delta-sigma modulator
converts the shunt voltage V_S (up to +-50 mV) against a near-PTAT reference
V_REF. The reference's temperature coefficient is trimmed to follow
copper's, so the bitstream mean V_S / V_REF follows the current and not the
shunt's temperature. Between bursts the macro is powered down and draws
about a microampere (0.94 uA at ff, 1.98 V and 125 C with the mid trim code,
and more than a microampere there with most trim pins high).

The reference is the part that sets the design apart. A 1:8 common-centroid
array of pnp_05v5_W0p68L0p68 units (9 on the 1x side, 72 on the 8x side, at
11 uA a side, with a ring of dummy units) gives dV_BE and V_BE, and each
emitter drives a flipped voltage follower with a parallel source follower for
class-AB pull-up and a Miller capacitor from its X node to the output. The two
follower cells are identical and equally loaded. The n-well bases sit on a
base lift of about 0.1 V (T0, the foot of the lambda divider), which keeps
VBEH and VBEL inside 0.2 to 0.5 V without a wide follower device. The cdac
forms

    V_REF = 2 (VBEH - VBEL) - (C_C (VCTP - VCTZ) + C_F (VCTN - VCTZ)) / C_IN

where VCTP and VCTN are taps T(15 - TRIMC) and T(7 - TRIMF) of one
res_high_po divider from VBEH to T0, and VCTZ is its tap T1. The lift cancels
in V_REF. V_REF is about 105 mV at 27 C for the mid code, and the best code
tracks a copper shunt's TC within about 0.1 % from -40 to 125 C after one gain
trim at 25 C (doc/notes/refcore-dvbe.md). The reference core is drawn
(layout/refcore.py) and every macro bench simulates its extraction.

```
 VSP,VSN --> input chopper --> C_IN --+
                                      +--> ota1 (Gm, chopped) --> C_INT --> int2 (SC, ota2) --> comparator --+
 refcore + refsel --> VBEH VBEL VCTP VCTN --> cdac                                                          |
 bias ----> currents to every block                                                                          |
 ricochet_seq (gated supply) <-- CLK, EN (always-on drivers) <----------------- cmp <------------------------+
      +--> pd, rst, ch, dac, phi1, phi2, strobe --> drivers --> switches        DOUT, DSTB, READY --> host
```

## Results

The figures below were printed by `signoff run` on both configurations in
signoff/, run by `.ci/run` on a clean clone of this design. Each is the worst
over the corners, temperatures or mismatch samples of its row. The source
column says what was simulated: the drawn reference core (extracted, with
the other blocks as schematics) or the schematic. Rows that are not met, and
parts that are not built yet, stand in signoff/pending.

| Row | Limit | Result | Source | Bench and corners |
|---|---|---|---|---|
| main_typical: bitstream mean minus V_S/V_REF, +20 mV, 256 cycles | +-0.03 | +0.0034 | extracted core | whole, tt |
| main_corners | +-0.03 | -0.0064 to +0.0034 | extracted core | whole, every corner |
| active_current | 650 uA | 559.3 uA | extracted core | whole, tt (the logic runs as event models and draws nothing) |
| pd_current, 125 C | 5 uA | 0.050 to 0.95 uA (worst at ff_hot) | extracted core | ipd, EN low, mid trim code (68), every corner (logic at transistor level) |
| wake_sequence: READY after EN (own row) | 11.0 to 11.3 us | 11.243 to 11.245 us | extracted core | whole, every corner (logic as event models of the gate netlist) |
| powerup_reset: flops not in reset when ARSTN rises (own row) | 0 | 0 | schematic | powerup, every corner (gate netlist and drivers at transistor level) |
| powerup_first_strobe, powerup_strobe_period (own rows) | 235 to 280 ns, 193 to 198 ns | 257.1 to 257.7 ns, 195.31 ns | schematic | powerup, every corner |
| wake | 10 us (stretch 5 us) | 3.53 us (ss, -40 C) | extracted core | wake into ota1 and C_INT, every corner at -40 and 125 C |
| dac_step | 20 uV | 18.1 uV (ss, 125 C, code 0 at V_S = +50 mV, VCTP after the falling step that ends the train); code 127 at +50 mV 15.2 uV, mid code 9.1 uV | extracted core | dacstep through the drivers into ota1 and C_INT (held shorted): twelve DAC steps one modulator cycle apart and two 0.6 us holds, at the mid code with V_S = 0 and at codes 0 and 127 with +50 mV, every corner at -40 and 125 C |
| tc_low, tc_high, tc_gap | 0.36 %/C, 0.42 %/C, 10 ppm/C | 0.3375 %/C, 0.4538 %/C, 9.85 ppm/C | extracted core | tc, tt |
| tc_low_mismatch, tc_high_mismatch | 0.36 %/C, 0.42 %/C | 0.3470 %/C, 0.4344 %/C | extracted core | tc, tt, 8 samples |
| copper_tracking (own row): deviation from copper at the best code, -40 to 125 C | 0.3 % | 0.079 to 0.179 % (worst ff_hot; best code 69 at tt, 65 at ss, 73 at ff_hot) | extracted core | tc, every corner |
| copper_tracking_mismatch (own row) | 0.3 % | 0.174 % | extracted core | tc, tt, 8 samples |
| copper_batch, copper_batch_mismatch (own stretch rows, batch code 67) | 0.5 % | 0.225 to 0.590 % (not met at ff_hot); 1.26 % in the samples (not met) | extracted core | tc, every corner and 8 samples |
| vref_27c_mv (own row): V_REF at 27 C, mid code | 90 to 110 mV | 104.2 mV | extracted core | tc, tt |
| ref_window_low, ref_window_high (own rows) | 0.2 V, 0.5 V | 0.2031 V, 0.4694 V | extracted core | refop, every corner at -40 and 125 C |
| follower_vgs (own row): V_GS difference of the two followers | 0.3 mV | 2.36 mV (not met) | extracted core | refop, every corner at -40, 27 and 125 C |
| refcore_current (own row, signoff/refcore.toml) | 220 uA | 218.3 uA | extracted core | refop, tt |
| refcore drc, lvs, pex | clean, match | no violation, match | layout | signoff/refcore.toml |
| follower_loop | 45 deg | 50.2 deg | schematic (the loop is broken inside the schematic's refcore_open) | fvf_stab, every corner |
| ota1_cmfb | 45 deg | 61.6 deg | schematic | ota1_stab, every corner |
| ota2_loop, ota2_cmfb | 60 deg, 45 deg | 71.0 deg, 80.6 deg | schematic | ota2_stab, every corner |
| bias_startup | 5 us | 2.63 us | schematic | bias_start, every corner |
| burst_drift_cm, burst_drift_dm over 50 ms at 125 C (own rows) | 40 mV, 2 mV | 32.5 mV, 0.43 mV | extracted core | leak, every corner |
| ota_noise_stretch | 40 nV/rtHz (stretch) | 11.9 nV/rtHz, an estimate from .noise | schematic | noise, every corner |
| ota_offset, ota_offset_chopped | reported | -343 to 365 uV, -6.8 to 8.0 uV | schematic | offset, tt, 8 samples |
| dynamic_range: 10 kHz, +-50 mV full scale | 74 dB at ss_hot | 75.40 dB, an estimate from .noise | model, fitted from schematic blocks and the extracted core | model, judged at ss_hot |
| model_match: model minus transistor bitstream mean, +20 mV, 256 cycles | +-0.01 | 0 at every corner (one step of the 256-cycle mean is 0.0078) | model against the whole deck on the extracted core | whole, every corner |
| weighted_gain (own row): sinc3-weighted mean of the 256 cycles over V_S/V_REF | 0.995 to 1.005 | 0.9817 (worst ss_hot, not met) | extracted core | whole, every corner |
| model_gain_pct (own row): transistors' input over DAC weight against the model's, from the replay | +-1 % | -1.53 % (worst ss_cold, not met) | model against the whole deck on the extracted core | whole, every corner |
| model_offset_uv (own row): ota1 offset fitted in the replay less the model's, at V_S | +-100 uV | -157 uV (worst ff_hot, not met) | model against the whole deck on the extracted core | whole, every corner |
| inverted_mv (own row): widest input beyond +-1 mV decided against its sign | 0 mV | 0 mV | schematic | cmp, every corner |
| logic_bench, logic_reset | 0, 0 | 0, 0 | RTL and model | logic, tt (Icarus) |
| flow_violations, flow_setup, flow_hold | 0, 0 ns, 0 ns | 0, 21.15 ns, 0.150 ns | routed gate netlist | flow, slow and fast corners in one ORFS run |

"Extracted core" means the drawn reference core as extracted by signoff
(capacitance only), with every other block as its schematic. Both
configurations were run by `.ci/run` on a clean clone. signoff/refcore.toml
ends in SIGNOFF PASS. signoff/ricochet.toml ends in SIGNOFF OPEN with
follower_vgs, weighted_gain, model_gain_pct and model_offset_uv open, each
listed in signoff/pending with its reason. The crossed corners are in
doc/crossings.md and doc/notes/refcore-window.md.

## Run time

`make test` prints the CPU time of each `signoff run`. In the clean-clone CI
run on 8 cores, signoff/ricochet.toml took 17,804 s of user time (297 minutes
of one thread) and 51 minutes of wall time, and signoff/refcore.toml 120 s,
against the plan's 120 minutes of one thread with the model. The budget is not
met and stands in signoff/pending. Split over two cores, 297 minutes of user
time is about 150 minutes of wall time.

dacstep is now the largest part: its eight run folders took 9,098 s of wall
time in that run (at most 1,210 s each), because each runs three trim cases
on a train of thirteen DAC steps at a 0.2 ns time step. The whole deck runs
once a corner, in the whole bench, which also fits the model at that corner
and prints mean_gap; its four runs took 5,903 s (at most 1,621 s, against
the 15-minute bound of the plan). doc/notes/whole_runtime.md and
doc/notes/signoff_runtime.md give the history.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VSP, VSN | analog in | shunt voltage, -50 to +50 mV differential, common mode -0.1 to +0.3 V |
| CLK | in | 20.48 MHz, four slots of one 5.12 MHz modulator cycle, gated by EN inside |
| EN | in | 1 wakes the macro and converts, 0 powers it down; asynchronous to CLK; a burst (EN high) must not last longer than 50 ms |
| TRIMC[3:0], TRIMF[2:0] | in | static coarse and fine lambda codes |
| DOUT | out | bitstream, 1 means +V_REF fed back |
| DSTB | out | high for one CLK period, one CLK period after DOUT changes, once per modulator cycle |
| READY | out | high while bits are valid, 11.23 to 11.29 us after EN rises |

The 50 ms burst limit comes from the floating summing nodes. They are
reset only at wake-up, and at ff, 1.98 V and 125 C they drift by about
31 mV in common mode over 50 ms (leak bench). Start a new burst (EN low,
then high) to convert for longer.

The block ports are listed in cells/PORTS.md.

## Operation

EN low gates CLK, opens the hvt header that feeds the sequencer and the
gated drivers, and lets the always-on clamps hold pd and rst high, whatever
state the logic is in. Only the EN buffer, the clock gate, the reset
synchroniser and the pd, rst and READY drivers stay on VDD. When EN rises the
header closes, and the always-on two-stage synchroniser holds every logic
flop in reset until it releases ARSTN on a falling edge of the gated clock,
half a period away from the edges that clock the sequencer. The sequencer
then releases pd and counts 56 modulator cycles (10.9 us) with rst held and
the cdac in its neutral state. At the end of the count rst falls and the
chop counter starts from zero. The comparator's decision from the last reset
cycle is not fed back, so the first cycle starts with DOUT at 0. READY rises
one cycle later, with the first bit decided after rst fell. The choppers toggle every 128 cycles (20 kHz, on
the notch of a sinc3 of ratio 256). A 256-cycle mean that starts when READY
rises spans both chop halves.

| Slot (48.8 ns) | Action |
|---|---|
| s0 | the new bit drives the DAC (dac = d XOR ch) and the choppers update, break-before-make |
| s1 | phi1: int2 samples x1; DSTB is high |
| s2 | phi2: int2 integrates |
| s3 | strobe: the comparator decides; the bit is registered at the next s0 |

## Using it

The project needs `signoff`, the sign-off command installed on the
machine. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every check that failed stands in signoff/pending.

| Command | What it does |
|---|---|
| `make` | synthesises the sequencer, writes its gate netlist as kit cells at transistor level and as XSPICE event models, and draws the reference core into build/gds/refcore.gds |
| `make typ` | runs the whole macro at tt: EN rises, the settle count, then 256 cycles at +20 mV; prints the bitstream mean against V_S/V_REF, the active current, READY after EN and the break-before-make gaps, then fits the model at tt and prints mean_gap, the model's mean minus the transistors' (doc/notes/model.md); it takes 15 minutes or more of one thread |
| `make wake CORNER=ss_cold` | time from power-down release to a settled reference |
| `make ref` | TC range and largest step over the 128 lambda codes (the table of every code is written to tc_codes.txt in the run folder), and the recovery after a DAC step |
| `make core` | draws the reference core, redraws doc/refcore_layout.png from it (layout/picture.py), runs `signoff run signoff/refcore.toml` (DRC, LVS, extraction and its rows), then reruns wake, dacstep and tc on the extracted netlist |
| `make model CORNER=ss_hot` | fits the real-number model from that corner's block runs, runs it, and prints dr_db, the dynamic range from the undecimated bitstream (doc/notes/model.md); it runs no whole deck, so it takes a few minutes, and mean_gap comes from the whole bench |
| `make fullscale` | the full-scale record: +50 mV and -50 mV at ss_cold with the highest-TC code on the whole deck and on the model, and a 50 mV sine on the model (doc/notes/fullscale.md) |
| `make shortfall` | the loop gain at -35 mV, ss_cold and the highest-TC code: the whole deck's weighted gain, its replay through the model, and 256 disjoint windows of the model (doc/notes/gain_shortfall.md) |
| `make flow` | takes the sequencer through the stock OpenROAD flow on sky130hd in build/flow and prints its violations and worst slacks (doc/notes/flow.md) |
| `make logic` | runs the sequencer in Icarus around the modulator model and the drivers, then its reset test, and prints failures and x_outputs (doc/notes/logic_bench.md) |
| `make test` | builds everything, runs pytest, then `signoff run` on every configuration in signoff/, printing the CPU time of each |
| `make datasheet` | writes doc/datasheet.md and its plots in doc/plots/ from the runs that `make test` leaves in build/signoff/ricochet and build/signoff/refcore (ricochet/datasheet.py fills doc/datasheet.in.md) |

`.ci/run` installs what the tests use, runs `make test` and prints
signoff/pending. The crossed corners (crossings/crossings.toml) are run by
hand with `signoff sim`; their table and commands are in doc/crossings.md.

## Decimating the bitstream

The product decimator is a sinc3 filter of ratio 256 (ricochet/sinc3.py),
which turns the 5.12 MHz bitstream into signed integer codes at 20 kHz. To
decimate a recorded bitstream, you run

    python3 -m ricochet.sinc3 bits.txt > codes.txt

The file holds one character per bit, '1' where DOUT is high (+V_REF fed
back) and '0' where it is low, and whitespace and line breaks are ignored.
The codes are printed one a line and the progress goes to stderr. The
command fails with a one-line reason on a missing or empty file, on any
other character, and on a length that is not a whole number of 256-bit
periods or is shorter than three periods.

| Property | Value |
|---|---|
| code of V_S/V_REF = +1 | +2^24 (16777216) |
| code of V_S/V_REF = -1 | -2^24 |
| codes from n periods | n - 2, because the first two filter outputs are not settled and are dropped |
| window of code k | bits 256 k + 2 to 256 (k + 3) - 1 |
| group delay | 382.5 bits (74.7 us) |

Dynamic range is never taken from these codes. It is taken from the
spectrum of the undecimated bitstream (ricochet/spectrum.py), with every bit
read as +V_REF or -V_REF at the input. `dynamic_range(bits, fs, v_ref)`
returns the noise from 0 to 10 kHz in V rms and the range of a 50 mV
full-scale sine over it in dB. It needs at least 17408 bits, and 2^18 or
more give a steadier figure.

## Files

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file, with the reason for each size beside the device |
| levels/ | int2, modulator and the top ricochet, included by the testbenches |
| layout/ | refcore.py, the klayout.db script of the reference core, and picture.py |
| rtl/ | ricochet_seq.sv and the Yosys script |
| benches/ | ngspice testbenches and the whole, tc, powerup, model, cmp and flow command benches |
| model/ | the real-number model of the modulator, the macro model around the sequencer, and the block decks that its fit runs |
| flow/ | the sequencer's ORFS configuration, constraints, hooks and run script |
| ricochet/ | Python measurement code that the benches call, the model's fit, the sinc3 decimator and the dynamic-range measurement, the shared steps of the command benches, and the writers of the gate netlist and of its event models |
| signoff/ | ricochet.toml (every row of the macro), refcore.toml (the drawn core), the copied limits and the pending list |
| crossings/ | crossed corners for `signoff sim`, outside CI |
| records/ | the full-scale record's configuration for `signoff sim`, outside CI |
| tests/ | pytest, the sequencer testbench, planted faults in tests/faults, hand-made reports in tests/cases and tool excerpts in tests/fixtures |
| doc/ | datasheet and its template, design review, crossings table, design notes and failures, the layout picture and the datasheet's plots |
