# ota1 offset before chopping

The input chopper and the two output choppers remove ota1's offset from the
bitstream mean, but within each chop half the modulator sees V_S plus the
offset referred to V_S. At -40 C with the highest-TC code V_REF is about
66 mV, so the offset must stay below 1 mV (3 sigma) at the OTA input. The
limit used here is a sample sigma of offset.unchopped_uv of at most 0.33 mV
over the 8 mismatch samples of the lock.

## Where the offset came from

Every current error at a folding node reaches the input divided by 2 Gm,
where Gm is the bench's idiff/vdiff (about 0.3 mS). A sink of 100 uA with a
relative error e therefore adds 0.17 V times e, and the degeneration
resistors of the pair add I times their mismatch directly. In the first cut
the resistors were narrow res_high_po strips, whose head resistance alone has
a mismatch of 6.3 % / sqrt(w), and they dominated.

The table gives the estimated sigma of each group, both sides together, at
tt. It was made from the operating point of the offset bench by moving the
threshold (delvto) or the resistance of one device at a time and scaling the
resulting offset by the kit's mismatch sigma for that device: A_VT / sqrt(WL)
for MOS (5.86 mV um for pfet_01v8, 3.36 for nfet_01v8, 10.89 for
pfet_01v8_lvt), 2.06 % / sqrt(w l) for the res_high_po body and
6.3 % / sqrt(w) for its head. It is a linear estimate from the schematic; the
sample runs below are the figures of record, and the two totals agree.

| Group | First cut (uV) | Now (uV) |
|---|---:|---:|
| folding sink resistors | 1474 | 65 |
| pair degeneration resistors | 1428 | 52 |
| PMOS load resistors | 621 | 28 |
| input pair threshold | 586 | 169 |
| CMFB legs, threshold and resistor | 218 | 65 |
| folding sink threshold | 188 | 84 |
| PMOS load threshold | 150 | 38 |
| cascodes | 28 | 6 |
| total | 2246 | 222 |

## What was changed

- Every matched resistor is a 5.73 um strip, and the pair and sink
  resistors are four strips in parallel, each its own instance: 0.83 kOhm a
  side for the pair, 2.2 kOhm (0.22 V) for each sink, 6.0 kOhm for each
  load.
- The input pair is 1600 x 1.5 um (two fingers) in deep weak inversion,
  2400 um2 a device.
- The sinks are 186 x 4 um, the loads 200 x 5 um.
- The CMFB legs are lvt PMOS of 80 x 1 um on 25 kOhm. Their gate area is
  kept small because the CMFB diode node is a pole of the common-mode loop.

ota1 draws 249.75 uA at tt, against 259.3 uA for the first cut (ota1_stab.i_ota1_ua,
schematic).

## Results

Offset bench at tt, 27 C, 1.8 V, 8 mismatch samples, schematic:
`signoff sim signoff/ricochet.toml offset --corner tt --samples 8`. The first
cut is commit 1a993d1 of cells/ota1.sp.

| Sample | unchopped_uv, first cut | unchopped_uv, now | chopped_uv, first cut | chopped_uv, now |
|---|---:|---:|---:|---:|
| 1 | -372.1 | -49.5 | -0.7 | 6.6 |
| 2 | 564.0 | -261.7 | 20.9 | 8.5 |
| 3 | -4008.0 | -241.2 | 36.5 | 3.3 |
| 4 | -923.3 | -213.0 | -42.5 | 5.5 |
| 5 | -568.1 | 102.8 | -33.5 | -6.9 |
| 6 | -1363.6 | -288.6 | -2.3 | -6.9 |
| 7 | -3432.6 | 173.2 | -35.0 | -6.8 |
| 8 | -1261.0 | 273.6 | -28.8 | 6.3 |
| sample sigma | 1548 | 221 | 28.9 | 6.8 |

At ss_hot the same 8 samples give a sample sigma of 224 uV, and the chopped
residual spans -9.8 to 12.7 uV (offset, ss_hot, `--corner ss_hot --samples 8`,
schematic).

Without mismatch both offsets are zero within the solver's resolution (below
0.01 uV) at tt, ss_cold, ss_hot and ff_hot (`--samples 0`), because the cell
is symmetrical.

## What it costs

The larger pair adds gate capacitance to the summing nodes. The noise bench
prints input_share, the part of a differential drive on the C_IN plates
that reaches the OTA input. It fell from 0.298 to 0.182 at tt (noise bench,
tt, schematic), so C_sum grew from about 6.7 to 11.0 pF a side. Referred to
V_S, the sample sigma is 0.221 / 0.182 = 1.21 mV, against 5.2 mV for the
first cut. Three sigma at V_S is 3.6 mV, which is the figure the plan
allows (1 mV at the OTA input times 3.6).

The first integrator's gain, Gm times input_share over C_INT, falls to 0.63
of the first cut's unless C_INT follows. Keeping it needs C_INT of about
19 pF in place of 30 pF, less about 1.1 pF that the larger common-mode
compensation caps of ota1 now add across the outputs.
With C_INT left at 30 pF the whole deck with +20 mV in reads the same mean
error as the first cut: -0.0046 at tt, -0.0033 at ss_hot and -0.0034 at
ff_hot. ota1's lower current brings the active current at tt to 430.2 uA
(whole, schematic, `signoff sim signoff/ricochet.toml whole --corner tt`, and
likewise for ss_hot and ff_hot).

The input-referred noise of the OTA fell from 19.4 to 12.1 nV/rtHz at tt,
but referred to V_S it is unchanged: 66 nV/rtHz at tt and 71 nV/rtHz at
ss_hot, against 65 and 71 for the first cut (noise bench, vn_20k_nv over
input_share, schematic). That is twice the plan's 36 nV/rtHz for the OTA and
about the whole 70.6 nV/rtHz that 74 dB allows at V_S, before and after this
change, so ota1's noise puts the dynamic range row at risk.
