# Crossed corners

The lock's corners move process, supply, temperature and passives together.
crossings/crossings.toml pulls them apart, and each fixed block's shortest
bench is run once at every crossing, outside CI. Every figure below comes
from the schematic. The runs were made with the commands given under each
table, from the project's root (add `-j` and `--out` as you like).

| Crossing | Process | VDD (V) | Temperature (C) | res and cap |
|---|---|---:|---:|---|
| ff_cold | ff | 1.98 | -40 | low |
| ff_hot_lowv | ff | 1.62 | 125 | low |
| ss_cold_lowrc | ss | 1.62 | -40 | low |
| ff_hot_highrc | ff | 1.98 | 125 | high |
| sf_cold | sf | 1.62 | -40 | typical |
| sf_hot | sf | 1.62 | 125 | typical |
| fs_cold | fs | 1.62 | -40 | typical |
| fs_hot | fs | 1.62 | 125 | typical |

Every row that applies is met at every crossing, except two of the reference
rows named under Reference benches.

## Bias start-up

bias_startup is bias_start.t_start_us, at most 5 us. The bias block's own
power-down current (bias_pd_na) is printed for reference.

| Crossing | t_start_us | Meets bias_startup | bias_pd_na |
|---|---:|---|---:|
| ff_cold | 1.03 | yes | 0.1 |
| ff_hot_lowv | 0.46 | yes | 82.7 |
| ss_cold_lowrc | 3.77 | yes | 0.1 |
| ff_hot_highrc | 0.30 | yes | 148.2 |
| sf_cold | 3.61 | yes | 0.1 |
| sf_hot | 0.50 | yes | 7.4 |
| fs_cold | 1.93 | yes | 0.1 |
| fs_hot | 0.48 | yes | 62.1 |

    signoff sim crossings/crossings.toml bias_start --corner ff_cold,ff_hot_lowv,ss_cold_lowrc,ff_hot_highrc,sf_cold,sf_hot,fs_cold,fs_hot

## ota1 common-mode loop

ota1_cmfb is ota1_stab.pm_cm_deg, at least 45 degrees. The same run prints
ota1's supply current, the smallest vds - vdsat of its devices (see
doc/notes/ota1_saturation.md) and its wake-up time.

| Crossing | pm_cm_deg | Meets ota1_cmfb | sat_margin_mv | i_ota1_ua | t_wake_us |
|---|---:|---|---:|---:|---:|
| ff_cold | 67.2 | yes | 62 | 251.9 | 6.1 |
| ff_hot_lowv | 64.6 | yes | 81 | 352.8 | 4.9 |
| ss_cold_lowrc | 59.7 | yes | 108 | 255.0 | 4.9 |
| ff_hot_highrc | 67.2 | yes | 106 | 253.6 | 6.2 |
| sf_cold | 67.7 | yes | 67 | 193.9 | 7.3 |
| sf_hot | 62.8 | yes | 96 | 294.6 | 5.3 |
| fs_cold | 64.7 | yes | 90 | 206.6 | 6.4 |
| fs_hot | 62.0 | yes | 90 | 302.7 | 5.0 |

    signoff sim crossings/crossings.toml ota1_stab --corner ff_cold,ff_hot_lowv,ss_cold_lowrc,ff_hot_highrc,sf_cold,sf_hot,fs_cold,fs_hot

## ota2 loops

ota2_loop is ota2_stab.pm_dm_deg, at least 60 degrees, and ota2_cmfb is
ota2_stab.pm_cm_deg, at least 45 degrees.

| Crossing | pm_dm_deg | Meets ota2_loop | pm_cm_deg | Meets ota2_cmfb |
|---|---:|---|---:|---|
| ff_cold | 70.3 | yes | 78.8 | yes |
| ff_hot_lowv | 73.9 | yes | 81.1 | yes |
| ss_cold_lowrc | 77.3 | yes | 77.5 | yes |
| ff_hot_highrc | 75.1 | yes | 83.5 | yes |
| sf_cold | 75.0 | yes | 79.9 | yes |
| sf_hot | 76.2 | yes | 82.2 | yes |
| fs_cold | 80.3 | yes | 79.5 | yes |
| fs_hot | 77.1 | yes | 81.5 | yes |

    signoff sim crossings/crossings.toml ota2_stab --corner ff_cold,ff_hot_lowv,ss_cold_lowrc,ff_hot_highrc,sf_cold,sf_hot,fs_cold,fs_hot

## Comparator

The row inverted_mv reads cmp.inverted_mv, at most 0 mV: the widest input beyond
+-1 mV that the comparator decides against its sign on a ramp about ota2's
output common mode.

| Crossing | Common mode (V) | inverted_mv | Meets inverted_mv |
|---|---:|---:|---|
| ff_cold | 0.801 | 0 | yes |
| ff_hot_lowv | 0.857 | 0 | yes |
| ss_cold_lowrc | 0.819 | 0 | yes |
| ff_hot_highrc | 0.808 | 0 | yes |
| sf_cold | 0.765 | 0 | yes |
| sf_hot | 0.819 | 0 | yes |
| fs_cold | 0.815 | 0 | yes |
| fs_hot | 0.869 | 0 | yes |

    signoff sim crossings/crossings.toml cmp -j 1 --corner ff_cold,ff_hot_lowv,ss_cold_lowrc,ff_hot_highrc,sf_cold,sf_hot,fs_cold,fs_hot

## ota1 noise

ota_noise_stretch is noise.vn_20k_nv, at most 40 nV/rtHz, a stretch row that
is reported. It is an estimate from .noise of the unchopped schematic.
input_share is the part of the cdac drive that reaches the OTA input, and
the last column refers the noise to V_S.

| Crossing | vn_20k_nv | Meets ota_noise_stretch | input_share | At V_S (nV/rtHz) |
|---|---:|---|---:|---:|
| ff_cold | 10.4 | yes | 0.167 | 62 |
| ff_hot_lowv | 13.2 | yes | 0.176 | 75 |
| ss_cold_lowrc | 10.2 | yes | 0.169 | 60 |
| ff_hot_highrc | 14.5 | yes | 0.197 | 74 |
| sf_cold | 10.9 | yes | 0.176 | 62 |
| sf_hot | 13.7 | yes | 0.188 | 73 |
| fs_cold | 10.8 | yes | 0.178 | 61 |
| fs_hot | 13.7 | yes | 0.188 | 73 |

    signoff sim crossings/crossings.toml noise --corner ff_cold,ff_hot_lowv,ss_cold_lowrc,ff_hot_highrc,sf_cold,sf_hot,fs_cold,fs_hot

## ota1 offset without mismatch

ota_offset and ota_offset_chopped are reported rows. Without mismatch
samples the cell is symmetrical, and both offsets read below 0.01 uV at every
crossing, so the table gives the transconductance and its drop at 60 mV
from the same run instead.

| Crossing | unchopped_uv | chopped_uv | gm_ms | gm_drop_pct |
|---|---:|---:|---:|---:|
| ff_cold | 0.00 | 0.00 | 0.374 | 1.63 |
| ff_hot_lowv | 0.00 | 0.00 | 0.344 | 0.62 |
| ss_cold_lowrc | 0.00 | 0.00 | 0.387 | 1.52 |
| ff_hot_highrc | 0.00 | 0.00 | 0.255 | 0.67 |
| sf_cold | 0.00 | 0.00 | 0.310 | 1.89 |
| sf_hot | 0.00 | 0.00 | 0.295 | 0.64 |
| fs_cold | 0.00 | 0.00 | 0.318 | 1.72 |
| fs_hot | 0.00 | 0.00 | 0.299 | 0.61 |

    signoff sim crossings/crossings.toml offset --corner ff_cold,ff_hot_lowv,ss_cold_lowrc,ff_hot_highrc,sf_cold,sf_hot,fs_cold,fs_hot --samples 0

## Reference benches

These run on the drawn core: signoff/ricochet.toml gives refcore its layout,
so each deck simulates the extracted netlist (capacitance only), with the
bias, refsel, cdac, ota1 and drivers as schematics. fvf_stab is the
exception, because it breaks the follower loops inside refcore_open, which
only the schematic has. The wake, dacstep and refop rows run at -40 and
125 C at each crossing, so the table gives the worse of the two. fvf_stab
runs at the crossing's own temperature, so sf_cold and sf_hot, and fs_cold
and fs_hot, differ only in that column.

| Crossing | t_wake_us | err_40ns_uv | pm_deg | low_v | high_v |
|---|---:|---:|---:|---:|---:|
| ff_cold | 2.13 | 6.1 | 57.8 | 0.244 | 0.458 |
| ff_hot_lowv | 2.28 | 7.1 | 53.0 | 0.242 | 0.456 |
| ss_cold_lowrc | 2.22 | 9.1 | 53.3 | 0.191 | 0.404 |
| ff_hot_highrc | 3.19 | 11.1 | 53.9 | 0.256 | 0.466 |
| sf_cold | 3.09 | 8.7 | 57.3 | 0.269 | 0.479 |
| sf_hot | 3.09 | 8.7 | 51.6 | 0.269 | 0.479 |
| fs_cold | 2.83 | 9.6 | 52.0 | 0.177 | 0.387 |
| fs_hot | 2.83 | 9.6 | 51.6 | 0.177 | 0.387 |

wake (at most 10 us, stretch 5 us), dac_step (at most 20 uV),
follower_loop (at least 45 degrees) and ref_window_high (at most 0.5 V) hold
at every crossing. ref_window_low (at least 0.2 V) is missed at 125 C at fs
and at ss with low resistors and capacitors, and is listed in signoff/pending
as window_fs (doc/notes/refcore-window.md). follower_vgs (at most 0.3 mV)
reads 0.99 to 2.40 mV in the same refop runs and is missed here as at the
lock corners (doc/notes/refcore-followers.md).

    signoff sim crossings/crossings.toml wake dacstep --corner ff_cold,ff_hot_lowv,ss_cold_lowrc,ff_hot_highrc,sf_cold,sf_hot,fs_cold,fs_hot
    signoff sim crossings/crossings.toml refop fvf_stab --corner ff_cold,ff_hot_lowv,ss_cold_lowrc,ff_hot_highrc,sf_cold,sf_hot,fs_cold,fs_hot
