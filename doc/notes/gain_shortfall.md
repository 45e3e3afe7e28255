# Gain shortfall at -35 mV, ss_cold, highest-TC code

At -35 mV, ss_cold and the highest-TC code (TRIMC = 15, TRIMF = 7) the
transistor loop reads about 1.5 % short of V_S/V_REF, and the model reads
0.1 % short. The shortfall is real and is the loop gain error of the whole
bench at every corner, which the weighted_gain and model_gain_pct rows now judge
(signoff/pending). The earlier records below could not show it, because they
compared single 256-cycle means.

## How to run it

    make shortfall

calls `signoff sim records/shortfall.toml shortfall --corner ss_cold --out
build/shortfall`. benches/shortfall.py runs benches/whole.sp with VSP and VSN
at 82.5 and 117.5 mV and every trim pin high, fits the model from its block
decks at the same code, runs the model for 256 disjoint windows of 256
cycles (seed 1), and replays the deck's DOUT through the noise-free model with
its loop open (doc/notes/model.md). The reference core is the extracted one
and the other blocks are schematics. No mismatch is applied.

## Result

The figures come from one run of that deck at ss_cold on the current design,
made through a configuration that adds the same command bench to
signoff/ricochet.toml, and printed by benches/shortfall.py from its output.
`make shortfall` itself was not run end to end.

| Figure | Whole deck (extracted core) | Model |
|---|---|---|
| V_REF | 86.73 mV | 86.59 mV |
| V_S / V_REF | -0.4036 | -0.4042 |
| plain mean of the first 256 cycles | -0.3906 | -0.3984 |
| sinc3-weighted gain of the first 256 cycles | 0.9845 | 0.9993 |
| long-run gain, 65,536 cycles | not run | 0.9992 |
| sinc3-weighted gain of 256 disjoint windows | not run | 0.9987 to 0.9998 |
| replay: input weight over DAC weight, against the model | -1.74 % | 0 by definition |
| replay: ota1 offset against the model's, at V_S | -0.1 uV | 0 by definition |

Of the model's 256 disjoint windows, 179 read -0.40625 and 77 read -0.39844,
and none reads the transistors' -0.39062. The sinc3-weighted mean, which reads an ideal
second-order loop within 0.1 % from 256 cycles, puts the transistors 1.5 %
short. The replay
fits the model's input weight, DAC weight and ota1 offset to the
transistors' x1 on all 256 cycles (0.15 mV rms left of 43 mV rms) and finds
the input path 2.07 % and the DAC path 0.33 % weaker than the model's, a loop
gain 1.74 % lower. Both estimates agree within the 0.16 % by which the two
V_REF values differ and the weighted mean's own error.

The cause is the one given in the design review for the whole runs at every
corner: ota1 integrates the DAC's swing on a transconductance that
compresses, while the model's ota1 is linear. The fix belongs to ota1 and to
the model, and the rows weighted_gain and model_gain_pct stay open until then.

## Earlier records

On the first cut, every 256-cycle window that started on one of the first
ten DSTB pulses read -0.5000 to -0.5078 against an ideal -0.5173. After the
follower stage was rebuilt, the DAC pair made break-before-make and READY
moved to the first bit decided after rst fell, nine of ten such windows read
-0.33594 and one -0.32812 against -0.34376 (V_REF 101.8 mV). Those windows
started on consecutive strobes and shared at least 247 bits, so they were
one observation, and the model read the same -0.33594 in its first window.
The full-scale record (doc/notes/fullscale.md) read 3.2 % short at +50 mV
and 1.6 % short at -50 mV on the transistors, again from single 256-cycle
means.
