# Real-number model of the modulator

model/ricochet_model.sv models the modulator in real numbers, one CLK
period (one slot, 48.8 ns) at a time. model/model_bench.sv puts it under
the sequencer's own RTL (rtl/ricochet_seq.sv) with a behavioural copy of the
drivers' clock gate, reset synchroniser and clamps, so the wake count, the
chopper, READY and the one-slot loop delay come from the same logic as on
the transistors. The model runs in Icarus and compiles in Verilator
(tests/test_model.py builds it with `verilator --binary`).

## Equations

Per side of the cdac, with the chopper sign c (+1 while ch is low) and the
DAC sign s (+1 while dac is low), the summing nodes carry

    v_sum = share (V_S c + s (C_PTAT (VBEH - VBEL) + C_C VCTP + C_F VCTN) / C_IN)

where share = C_IN / C_sum is the part of V_S that reaches ota1's input.
ota1 and C_INT form a leaky integrator, chopped again at the output:

    dx1/dt = w_u c (v_sum + v_os + n_ota) - x1 / tau

It is solved exactly over each slot with the slot's controls, and x1 is
clipped at VDD - 0.7 V (an estimate of ota1's swing, which acts only in
overload). int2 samples x1 as phi1 ends and, on phi2, adds

    x2 <- x2 + (C_S / C_I) x1 - (2 C_D VDD / C_I) y

with y = +1 for a 1. The comparator decides x2 > v_cmp in the middle of s3,
where x2 is steady, and the sequencer registers the bit at the next s0.
While pd or rst is asserted, x1, x2 and int2's sample are zero.

## Fit

The command bench `model` fits every parameter at its corner from three
short decks in model/, which it runs through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST (so the reference core is the extracted one and the other
blocks are schematics):

| Deck | What it runs | Parameters |
|---|---|---|
| ota.sp | bias, cdac in its converting state, ota1, C_INT and int2 (held in reset, so its sampling caps load x1); operating point, AC at 1 Hz and 20 kHz, .noise at 20 kHz | C_IN, C_PTAT, C_C, C_F, C_S, C_I, C_D from the simulator; share; A0 and tau from the gain near DC and at 20 kHz (w_u = A0 / tau); v_os from the open-loop output; ota1's input-referred noise at 20 kHz; x2's common mode |
| ref.sp | bias, refcore, refsel at the mid code (TRIMC = 8, TRIMF = 4) and the cdac load; operating point and .noise of VBEH - VBEL | VBEH, VBEL, VCTP, VCTN; the reference's noise at 2.56 MHz |
| cmp.sp | comparator with a ramp of 0.5 mV a strobe about x2's common mode | v_cmp |

The summing nodes float in the circuit. In ota.sp they are tied to VCM
through 10 GOhm, whose noise is 1 % of ota1's at 20 kHz.

cmp.sp runs its ramp with trtol=1. With ngspice's default of 7, one time
step spanned the latch's regeneration and the comparator decided against its
input up to 13.8 mV from its threshold at ff_hot. That came from the
simulator and not from a memory of the latch, whose nodes are all precharged
before every strobe (doc/notes/comparator-inversion.md). With trtol=1 every
decision on the ramp follows the input at the four lock corners, and the
threshold is +0.25 mV at tt and -0.25 mV at ss_cold, ss_hot and ff_hot,
within one ramp step of zero (cmp.sp alone at each corner, schematic). The
threshold is placed after as many ramp steps as there are 0 decisions, and
the band of decisions against the input is printed and not modelled. The
thresholds in the results table below were fitted before trtol was set.

## Noise

ngspice has no periodic noise analysis and its devices are silent in
transient, so the model's noise is an estimate from .noise and adds it as
seeded white sequences (xorshift64 with a Box-Muller draw, seed 1): each slot
of length h draws from a normal distribution of deviation S / sqrt(2 h) for
a one-sided density S. ota1's density is taken at 20 kHz, because the
choppers fold the noise at 20 kHz onto DC. The reference's noise is
multiplied by the bit, which at zero input toggles near half the modulator
rate, so its density is taken at 2.56 MHz. The reference's spectrum falls
from 27 nV/rtHz at 100 kHz to 21 nV/rtHz at 2.56 MHz and 19.5 nV/rtHz at
10 MHz at ss_hot (a decade sweep of ref.sp, not part of the bench). The noise
of VCTP and VCTN and of the comparator is left out.

## Dynamic range

Dynamic range is taken from the spectrum of the undecimated bitstream of a
zero-input run of 2^18 cycles (ricochet/spectrum.py): the bits, scaled by
V_REF, give the input-referred density, whose mean over the bins above DC up
to 10 kHz times 10 kHz gives v_n, and

    DR = 20 log10((50 mV / sqrt 2) / v_n)

The decimated output is never used, because the sinc3 passes only part of
the band's white noise. The measurement is tested on white noise of known
density and on a linear second-order modulator whose in-band floor is
computed in closed form (tests/test_spectrum.py). The model itself is tested
on injected noise: 2^16 cycles read within 1 dB of the injected densities
referred to V_S (tests/test_model.py).

## Results

The first cut of ota1 missed dynamic_range at ss_hot (72.57 dB). Its input
capacitance left only 0.19 of V_S at its input, against the 1/3.6 that the
plan assumed, and at 20 kHz its noise came mostly from the input pair and
from the flicker of the NMOS sinks. Three recorded attempts on ota1
(doc/notes/dynamic_range.md) brought it to the limit: larger sinks, an input
pair of half the length, and less degeneration.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| ota1's noise at its input, 20 kHz (nV/rtHz) | 10.46 | 9.59 | 12.20 | 11.28 |
| share | 0.220 | 0.224 | 0.232 | 0.216 |
| reference, VBEH - VBEL, 2.56 MHz (nV/rtHz) | 16.20 | 14.11 | 21.07 | 18.96 |
| comparator threshold (mV) | -0.25 | +0.75 | +0.25 | -0.25 |
| dr_db (limit 74 dB at ss_hot) | 75.70 | 76.76 | 74.76 | 74.99 |
| model mean at +20 mV, 256 cycles | 0.1328 | 0.1797 | 0.1016 | 0.0938 |
| whole deck mean | 0.1328 | 0.1719 | 0.0938 | 0.0938 |
| mean_gap (limit +-0.01) | 0 | +0.0078 | +0.0078 | 0 |

These come from the model bench in the clean-clone sign-off run
(`signoff run signoff/ricochet.toml` through `.ci/run`), with the redesigned
ota1 as schematic and the extracted reference core.

The comparison with the transistors has since moved to the whole bench
(benches/whole.py). After its transistor run it fits the model from the same
three decks at its corner, runs it at +20 mV for 256 cycles with seed 1, and
prints model_mean, transistor_mean and mean_gap (the model's mean minus the
transistors'), which model_match reads. The model bench no longer runs the
whole deck.

Before the sequencer stopped feeding back the bit decided in reset, the same
bench read mean_gap of +0.0156 at ss_cold and ss_hot. That bit is decided
with x2 held at zero, so it depends on the latch's memory: the whole deck
read 1 at every corner, while the model decided by the sign of its fitted
threshold (0 at ss_cold and ss_hot). With the first cycle now starting from
dout = 0 on both, the gaps are at most one step.

The margin at ss_hot is within the estimate's own scatter. With the same
ota1, fits that differ only in the comparator's threshold (from an earlier
ramp of cmp.sp) gave 74.02 to 74.35 dB, because the threshold changes the
bit sequence and so the noise's draw. The 2^18-cycle spectrum averages
about 510 bins in band, which leaves roughly 0.2 dB of spread on its own.

## Replay of the whole deck

A comparison of bitstream means cannot see a gain error of a few percent
in 256 cycles, so the whole bench also replays the deck's own DOUT through
the model. With `+replay=FILE` the model takes its decisions from the file,
from the first strobe after release, in place of its comparator, and with
`+states=FILE` it writes x1 as int2 held it at the end of phi1 and x2 at the
strobe, one line a cycle. ricochet/model.py checks that the model's own DOUT
repeats the record, which fixes the cycle alignment.

The open-loop model is linear in V_S, the cdac's reference charge and ota1's
offset, so ricochet/replay.py runs it three times, with each of them alone,
and fits the transistors' x1 (v(xdut.xmod.x1p) - v(xdut.xmod.x1n) where
phi1 falls) as a weighted sum of the three responses. A constant, the
cycle's own DOUT sign and the chopper's sign are fitted beside them, because
they take up when the cycle's DAC charge reaches x1 and a level of x1 that
turns with the chopper, neither of which is a weight error. The parts run
without the output limits, which their sum never reaches but each part
alone does.

| Figure | Meaning |
|---|---|
| model_gain_pct | fitted input weight over fitted DAC weight, less 1, in %: the transistors' loop gain against the model's |
| input_weight_pct, dac_weight_pct | each weight alone against the model's, in % |
| model_offset_uv | fitted ota1 offset less the model's, referred to V_S through the share, in uV |
| x1_residual_mv | rms of x1 left after the fit |
| int2_gain_pct, int2_dac_pct | int2's steps fitted to the transistors' own x1 and x2, against k2 and k_dac |

The open loop's x2 leaves the transistors' within a few cycles, so x2 is
compared through its steps, not its level. An offset at V_S that the
chopper does not turn cannot be told from a gain error with a DC input, so
model_offset_uv sees ota1's offset and what else is chopped with it.

The figures below were printed by the whole bench in
`signoff sim signoff/ricochet.toml whole --corner tt` and in the same
command at the other corners (through configurations that only include
signoff/ricochet.toml under another name, so that two ran side by side),
on the extracted core. The -35 mV case is the record of
doc/notes/gain_shortfall.md.

| Figure | tt | ss_cold | ss_hot | ff_hot | ss_cold, -35 mV, highest-TC code |
|---|---|---|---|---|---|
| model_gain_pct | -1.20 | -1.53 | -1.28 | -0.96 | -1.74 |
| input_weight_pct | -1.45 | -1.90 | -1.41 | -0.99 | -2.07 |
| dac_weight_pct | -0.26 | -0.37 | -0.13 | -0.03 | -0.33 |
| model_offset_uv | -121 | -107 | -123 | -151 | -0.1 |
| x1_residual_mv (x1 rms) | 0.31 (26.5) | 0.22 (28.1) | 0.14 (26.1) | 0.23 (42.6) | 0.15 (43.3) |
| int2_gain_pct, int2_dac_pct | -2.30, -1.47 | -2.29, -1.42 | -1.40, -1.58 | -11.27, +4.88 | -2.32, -1.45 |
| weighted_gain, transistors | 0.9893 | 0.9870 | 0.9820 | 0.9906 | 0.9845 |
| model_weighted_gain | 0.9992 | 0.9992 | 0.9995 | 0.9994 | 0.9993 |

The replay and the ratio of the two weighted means agree within 0.5 %: the
ratio reads 1.0, 1.2, 1.7 and 0.9 % short at tt, ss_cold, ss_hot and
ff_hot, against 1.20, 1.53, 1.28 and 0.96 % from the fit. The ratio also
carries the difference between the model's V_REF and the transistors' and
each weighted mean's own error, which the fit does not, and the rest of the
difference is not traced. The same tt record fitted on its even
and its odd cycles alone gives -1.23 and -1.18 %, and on each chop half
alone, without the offset and chopper columns, -1.8 and -0.6 %, so 128
cycles are too few for this fit.

The chopped offset of -107 to -151 uV at V_S (24 to 33 uV at ota1's
input) is not in ota1's own offset run, which reads zero without mismatch.
Charge that the cdac's DAC switches inject into the summing nodes on every
cycle reaches ota1 unchopped and is chopped at its output, so it looks the
same on x1, but this is not yet checked. int2's steps at ff_hot differ from
k2 and k_dac by -11 and +5 %, with a residual of 0.89 mV, where the other
corners agree within 2.3 %. No row judges int2, and the cause is not
looked into.

## Planted fault

tests/faults/cdac_input_1pf.patch draws C_IN at 1 pF in place of 2 pF.
V_REF doubles against V_S and little more than half as much of V_S reaches
ota1, so the noise referred to V_S rises. In the clean-clone sign-off run
the fault was caught by dynamic_range at 69.27 dB at ss_hot, against
74.76 dB without it.
