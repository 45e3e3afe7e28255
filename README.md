# ricochet-shunt

ricochet-shunt is a duty-cycled readout macro for the copper shunt of an
automotive battery monitor, drawn at transistor level on SKY130 for 1.62 to
1.98 V and -40 to 125 C. A second-order single-bit delta-sigma modulator
converts the shunt voltage V_S (up to +-50 mV) against a near-PTAT reference
V_REF of about 100 mV. The reference's temperature coefficient is trimmed to
follow copper's, so the bitstream mean V_S / V_REF follows the current and
not the shunt's temperature. Between bursts the macro is powered down and
draws a few uA.

The reference is the part that sets the design apart. A 1:8 pair of
pnp_05v5 devices gives dV_BE and V_BE, and each emitter drives a flipped
voltage follower with a parallel source follower for class-AB pull-up. The
followers sit in isolated p-wells with the body on the output and carry
equal currents, so their V_GS cancels in VBEH - VBEL. The cdac forms

    V_REF = 2 (VBEH - VBEL) - (C_C VCTP + C_F VCTN) / C_IN

where VCTP and VCTN are coarse (16:1) and fine (8:1) taps of one res_high_po
divider from VBEH.

```
 VSP,VSN --> input chopper --> C_IN --+
                                      +--> ota1 (Gm, chopped) --> C_INT --> int2 (SC, ota2) --> comparator --+
 refcore --> VBEH VBEL VCTP VCTN --> cdac                                                                    |
 bias ----> currents to every block                                                                          |
 ricochet_seq (gated supply) <-- CLK, EN (always-on drivers) <----------------- cmp <------------------------+
      +--> pd, rst, ch, dac, phi1, phi2, strobe --> drivers --> switches        DOUT, DSTB, READY --> host
```

## Results

Every figure below comes from the schematic, because no block is drawn
yet. They were printed by `signoff run signoff/ricochet.toml`, run by
`.ci/run` on a clean clone of this design (the cells as committed; only the
pending list has changed since). Each result is the worst over the corners,
temperatures or mismatch samples that its row asks for. Rows that are not
met, and parts that are not built yet, stand in signoff/pending.

| Row | Limit | Result | Bench and corners |
|---|---|---|---|
| main_typical: bitstream mean minus V_S/V_REF, +20 mV, 256 cycles | +-0.03 | -0.0046 | whole, tt |
| main_corners | +-0.03 | -0.0046 at tt, -0.0033 at ss_hot, -0.0034 at ff_hot; no value at ss_cold (the run stopped, see signoff/pending) | whole, every corner |
| active_current | 650 uA | 439 uA | whole, tt (transistors only; the sequencer runs in Icarus and draws nothing) |
| pd_current, 125 C | 5 uA | 0.68 uA at tt, 0.11 uA at ss, 210.5 uA at ff (not met) | ipd, every corner |
| wake_sequence: READY after EN, logic at transistor level | 11.0 to 11.3 us | 11.12 us at tt and ss, 10.92 us at ff (not met) | ipd, every corner at 125 C |
| wake | 10 us (stretch 5 us) | 1.00 us | wake, every corner at -40 and 125 C |
| dac_step | 20 uV | 422.8 uV (not met) | dacstep, every corner at -40 and 125 C |
| tc_low, tc_high, tc_gap | 0.36 %/C, 0.42 %/C, 10 ppm/C | 0.349 %/C, 0.436 %/C, 7.93 ppm/C | tc, tt |
| tc_low_mismatch, tc_high_mismatch | 0.36 %/C, 0.42 %/C | 0.358 %/C, 0.429 %/C | tc, tt, 8 samples |
| follower_loop | 45 deg | 76.5 deg | fvf_stab, every corner |
| ota1_cmfb | 45 deg | 60.1 deg | ota1_stab, every corner |
| ota2_loop, ota2_cmfb | 60 deg, 45 deg | 71.0 deg, 80.6 deg | ota2_stab, every corner |
| bias_startup | 5 us | 2.63 us | bias_start, every corner |
| burst_drift_cm, burst_drift_dm over 50 ms at 125 C | 40 mV, 2 mV | 32.3 mV, 0.56 mV | leak, every corner |
| ota_noise_stretch | 40 nV/rtHz (stretch) | 21.3 nV/rtHz, an estimate from .noise | noise, every corner |
| ota_offset, ota_offset_chopped | reported | -4008 to 564 uV, -42.5 to 36.5 uV | offset, tt, 8 samples |
| dynamic_range, model_match | 74 dB, +-0.01 | not built yet | model |
| logic_bench, logic_reset, flow rows | | not built yet | logic, flow |

V_REF measured in the whole runs is 100.0 mV at tt and 138.8 mV at ff_hot
(125 C). The whole deck took 29 to 32 minutes of one thread a corner (user
time of `signoff sim signoff/ricochet.toml whole` at tt, ss_cold, ss_hot and
ff_hot, schematic), against a budget of 10 minutes, and the power-down deck
23 minutes at tt. The whole `signoff run` took 43 minutes of wall time on
8 cores.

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
| READY | out | high while bits are valid, 11.1 us after EN rises |

The 50 ms burst limit comes from the floating summing nodes. They are
reset only at wake-up, and at ff, 1.98 V and 125 C they drift by about
32 mV in common mode over 50 ms (leak bench, schematic). Start a new burst
(EN low, then high) to convert for longer.

The block ports are listed in cells/PORTS.md.

## Operation

EN low gates CLK, opens the hvt header that feeds the sequencer and lets the
always-on clamps hold pd and rst high, whatever state the logic is in. When
EN rises the header closes, and an always-on two-stage synchroniser holds
every logic flop in reset until two CLK periods later, when the gated rail is
up. The sequencer then releases pd and counts 56 modulator cycles
(10.9 us) with rst held and the cdac in its neutral state. At the end of the
count rst falls, the chop counter starts from zero and READY rises. The
choppers toggle every 128 cycles (20 kHz, on the notch of a sinc3 of ratio
256). A 256-cycle mean that starts when READY rises spans both chop halves.

| Slot (48.8 ns) | Action |
|---|---|
| s0 | the new bit drives the DAC (dac = d XOR ch) and the choppers update |
| s1 | phi1: int2 samples x1; DSTB is high |
| s2 | phi2: int2 integrates |
| s3 | strobe: the comparator decides; the bit is registered at the next s0 |

## Using it

The project needs `signoff`, the sign-off command installed on the
machine. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every check that failed stands in signoff/pending.

| Command | What it does |
|---|---|
| `make` | compiles the sequencer for d_cosim and synthesises its gate netlist of sky130_fd_sc_hd cells |
| `make typ` | runs the whole macro at tt: EN rises, the settle count, then 256 cycles at +20 mV; prints the bitstream mean against V_S/V_REF |
| `make wake CORNER=ss_cold` | time from power-down release to a settled reference |
| `make ref` | TC range and largest step over the 128 lambda codes (the table of every code is written to tc_codes.txt in the run folder), and the recovery after a DAC step |
| `make test` | builds everything, runs pytest, then `signoff run` on every configuration in signoff/ |

`.ci/run` installs what the tests use, runs `make test` and prints
signoff/pending.

## Files

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file, with the reason for each size beside the device |
| levels/ | int2, modulator and the top ricochet, included by the testbenches |
| rtl/ | ricochet_seq.sv, its d_cosim wrapper and the Yosys script |
| benches/ | ngspice testbenches and the tc command bench |
| ricochet/ | Python measurement code that the benches call, and the gate netlist writer |
| signoff/ | ricochet.toml, the copied limits and the pending list |
| tests/ | pytest, the sequencer testbench |
| doc/ | design review, design notes and failures |
