# refcore: follower window

## The rebuilt core

The rebuilt core keeps M1 at 140/0.25 (20 uA, moderate inversion) and lifts the pnp bases onto T0, about 0.1 V above VSS, because the emitters now run at 11 uA a side and give a lower V_EB. A 1200/0.25 M1 in weak inversion held the window without a lift, but its gate loaded the emitters and the DAC step failed by two orders of magnitude (doc/notes/refcore-dacstep.md). The figures below are refop on the drawn core's extraction, from the clean-clone CI run at the lock corners and from `signoff sim crossings/crossings.toml refop` at the crossings, at -40 and 125 C, on the core with 5.9 pF emitter capacitors and 1.41 um degeneration resistors. The sf_hot and fs_hot crossings repeat sf_cold and fs_cold, because refop sets its own temperatures.

| Corner | low_v at 125 C (V) | high_v at -40 C (V) |
|---|---|---|
| tt | 0.224 | 0.435 |
| ss_cold, ss_hot | 0.203 | 0.411 |
| ff_cold, ff_hot | 0.244 | 0.458 |
| ff_hot_lowv | 0.242 | 0.456 |
| ss_cold_lowrc | 0.191 | 0.404 |
| ff_hot_highrc | 0.256 | 0.466 |
| sf_cold, sf_hot | 0.269 | 0.479 |
| fs_cold, fs_hot | 0.177 | 0.387 |

The window holds at every lock corner. At two crossings VBEL falls below 0.2 V at 125 C: by 23 mV at fs and by 9 mV at ss with low resistors (ss_cold_lowrc). Both stand in signoff/pending as window_fs. The core before the divider was halved gave 0.187 V at fs and 0.203 V at ss_cold_lowrc, with 68 uA in the lift source against 56 uA now. A higher lift would cost either lift current or a larger lift resistor, and the resistor sets how fast T0 settles after a DAC edge (doc/notes/refcore-dacstep.md).

## The first build

VBEH and VBEL must stay between 0.2 and 0.5 V. At the bottom M2 needs its saturation voltage (worst at slow and hot, lowest at fs 125 C), and at the top M1 needs V_GS2 - V_out above its own (worst at fast and cold). The first cut sat about 30 mV too low, with VBEL at 0.172 V at ss 125 C and 0.156 V at fs 125 C.

The rebuilt stage raises V_EB and lowers V_GS. The emitters carry 28 uA in pnp_05v5_W0p68L0p68 units, which gives the 8x device about 0.62 V at 125 C, and M1 runs at about 0.07 uA/um (140/0.25 at 10 uA), so V_GS stays near 0.38 V at ss 125 C. A shorter M1 (L = 0.15) was tried and rejected, because drain-induced barrier lowering made M3, whose drain sits near VDD, carry several times its share at ff -40 C (an operating point gave 276 uA through M2 of the high cell against 37 uA with L = 0.25).

## Results

The figures come from the refop testbench (benches/refop.sp), a 6 us transient of bias, refcore, refsel and the cdac in its converting state, which prints the lower and the higher of VBEH and VBEL over its last microsecond. The rows ref_window_low (at least 0.2 V) and ref_window_high (at most 0.5 V) hold them. The lock corners were run with `signoff sim signoff/ricochet.toml refop --corner tt,ss_cold,ss_hot,ff_hot -j 2` and the crossings with `signoff sim crossings/crossings.toml refop --corner ff_cold,ff_hot_lowv,ss_cold_lowrc,ff_hot_highrc,sf_cold,sf_hot,fs_cold,fs_hot -j 2`, both at -40 and 125 C. All are schematic figures.

| Corner | low_v at 125 C (V) | high_v at -40 C (V) |
|---|---|---|
| tt | 0.259 | 0.424 |
| ss_cold, ss_hot | 0.240 | 0.403 |
| ff_hot, ff_cold | 0.277 | 0.445 |
| ff_hot_lowv | 0.277 | 0.444 |
| ss_cold_lowrc | 0.226 | 0.397 |
| ff_hot_highrc | 0.291 | 0.450 |
| sf_cold, sf_hot | 0.298 | 0.461 |
| fs_cold, fs_hot | 0.219 | 0.384 |

The lowest output is 0.219 V at fs 125 C and the highest 0.461 V at sf -40 C, so the window holds at every corner and crossing with about 20 mV and 40 mV to spare.

refcore draws 146.1 uA at tt 27 C (refop, `--corner tt --at temp=27`), against a budget of 150 uA. It draws 103.6 uA at ss -40 C and 213.5 uA at ff 125 C, because the bias current follows the beta multiplier.
