# Full-scale record

The full-scale case drives +50 mV and -50 mV at ss_cold (ss, 1.62 V,
-40 C, res and cap high) with the highest-TC code (TRIMC = 15, TRIMF = 7),
where V_REF is lowest. It is a recorded run, not a CI row. You run it with

    make fullscale

which calls `signoff sim records/fullscale.toml fullscale --corner ss_cold
--out build/fullscale`. benches/fullscale.py runs the whole deck twice, with
only its shunt sources and trim pins changed (one thread each, in
parallel), fits the model from the block runs with the same code, runs the
model at both levels, and runs the model with a 50 mV sine of 1015.6 Hz for
2^16 cycles. The reference core is the extracted one and the other blocks
are schematics. No mismatch is applied.

## Results

From the run of 20 December 2026 (17.7 minutes of wall time, 25.9 minutes
of one thread):

| Case | V_REF | Bitstream mean, 256 cycles | V_S / V_REF | Error |
|---|---|---|---|---|
| whole deck, +50 mV | 101.59 mV | 0.4766 | 0.4922 | -0.0156 |
| whole deck, -50 mV | 101.59 mV | -0.4844 | -0.4922 | +0.0078 |
| model, +50 mV | 101.43 mV | 0.4844 | 0.4930 | -0.0086 |
| model, -50 mV | 101.43 mV | -0.4922 | -0.4930 | +0.0008 |

The loop stays stable at both ends on the transistors and on the model,
and both transistor means stay within the +-0.03 that the main rows allow.
The model reads one step of the 256-cycle mean (0.0078) above the
transistors at +50 mV and one step below at -50 mV.

On the 50 mV sine, every settled sinc3 code of the model lies within
0.0012 of full scale of the input (after the sinc3's droop at 1 kHz and its
group delay of 382.5 bits), so the model does not overload.

## What this does not show

V_REF at ss_cold with the highest-TC code is 101.6 mV, not the 66 mV that
the plan assumed, because the CTAT term adds to the PTAT term at every code
(doc/notes/refcore-trim.md). 50 mV is therefore 0.49 of full scale, and
the run does not test the loop near 0.9 of full scale.

The whole deck has no mismatch, so ota1's offset is not in the run. ota1's
unchopped offset has a sample sigma of 221 uV (offset, 8 samples at tt),
which the input network multiplies by 1/share (5.2 to 5.6 here, from the
model's fit), about 1.2 mV at V_S, 0.012 of full scale, for one sigma.

The transistor mean at +50 mV sits 3.2 % short of V_S / V_REF, and at
-50 mV 1.6 % short. This is the gain shortfall of
doc/notes/gain_shortfall.md, since found to be the loop gain error that
ota1's compressing Gm causes on the transistors and not on the model.
