# refcore: the drawn core

layout/refcore.py draws the reference core with klayout.db alone. It reads
the kit's fixed pnp_05v5_W0p68L0p68 cell from $PDK_ROOT when it runs, and
draws every other device itself. `make core` writes build/gds/refcore.gds,
runs `signoff run signoff/refcore.toml` (drc, lvs, pex and the refop rows on
the extraction) and reruns wake, dacstep and tc of signoff/ricochet.toml on
the extracted netlist. doc/refcore_layout.png is made by the same target with
layout/picture.py.

## Floorplan

| Row | Contents, left to right |
|---|---|
| bottom | 3x3 pnp array (1x unit in the centre, eight around it on a met1 ring); the high and the low follower cell side by side, each with M1 and M3 in one deep n-well p-well inside a p-tap body ring whose lower side joins their sources; M2, the power-down clamps of X and the inverter's nfet in one VSS guard ring; the divider string in its own VSS guard ring, with a shorted dummy unit at each end |
| channel | one met3 rail a net, from y = 43 um |
| top | every pfet in one n-well with its VDD ring (bias diode, the two emitter sources side by side, the two follower sources side by side, the power-down switches); the five degeneration resistors; the two Miller capacitors and the 2 pF emitter capacitor |

Each pin reaches its net's rail on a straight stub, met2 from below and met4
from above, so that no two wires of one layer cross. The script stops with an
error when two stubs come closer than 0.7 um. When a row grows taller, the
channel's y position in build() must move above it.

## Fingers

Magic extracts every finger as a transistor of its own, and the decks that
hold refcore spend their time evaluating transistors, so each device is drawn
with few, wide fingers. The kit's BSIM4 bins for these devices cover finger
widths from 7 to 100 um in one bin.

| Device | W/L (um) | Fingers x width (um) |
|---|---|---|
| M1, both cells | 140/0.25 | 4 x 35 |
| M3, high cell | 260/0.25 | 8 x 32.5 |
| M3, low cell | 250/0.25 | 8 x 31.25 |
| M2, both cells | 20/0.5 | 2 x 10 |
| emitter sources (xmpe1, xmpe8) | 112/1 | 4 x 28 |
| bias diode and follower sources (xmpd, xmpfh, xmpfl) | 40/1 | 2 x 20 |
| M3 supply switches (xmch, xmcl) | 20/0.35 | 1 x 20 |
| power-down switches and the inverter | 0.42 or 0.84/0.15 | 1 |

M1, M3 and M2 keep an even number of fingers, so that the sources take both
outer columns and the drain columns are shared. Fingers this tall are more
than 15 um from a tap strip on one side only, which the latch-up rules refuse
(LU.2.1 in the deep n-well, LU.3 for the pfets). The body tap of each follower
cell is therefore a ring around M1 and M3, and the guard ring of each fet row
has a tap column between neighbouring devices.

## What the extraction changed

The first extraction matched the schematic in LVS but not in behaviour, in
two ways. Both were found with `signoff sim signoff/ricochet.toml dacstep
--corner tt,ss_cold`, once on the extraction and once with `--schematic`.

The divider's top unit (181.75 um) was drawn as eight units in series to keep
the bottom row low. LVS merges series resistors, so it passed, but every unit
adds the resistance of its two contact heads, and VCTP came out 3 % lower on
the extraction (62.1 against 64.2 mV at tt -40 C). The schematic now has the
same eight units, so the two agree.

The interleaved drain and source fingers of M1, then fourteen of 10 um,
couple X to the output by 25 fF in the high cell and 32 fF in the low cell,
on top of the 0.1 pF and 0.3 pF Miller capacitors. With the capacitors as first drawn, dac_step on the
extraction was 17.3 and 110.6 uV at tt (-40 and 125 C) and 123.7 and
215.2 uV at ss (1.62 V, res and cap high). Drawing the capacitors smaller by
the coupling (6 by 6 um and 11.4 by 11.4 um) gave 4.2, 93.4, 166.6 and
103.4 uV, so the worst case fell from 215.2 to 166.6 uV, and these sizes were
kept. follower_loop, which fvf_stab takes from the schematic loop, is then
55.9 to 59.9 degrees over the four corners.

Other extracted wiring capacitance, read from the extracted netlist of the
first run: VBEH 168 fF and VBEL 154 fF in all, about 59 fF of each to VDD
(the follower's p-well sits in a deep n-well on VDD), EH 160 fF (107 fF of it
to VSS), XH 68 fF and XL 73 fF.

## Wide fingers

The core was first drawn with fingers of 5 to 10 um, which gave 140
transistors in the extraction. With the fingers above it has 49, against the
schematic's 19. The count is the number of lines holding "fet" in subckt
refcore of a run's spec/dacstep/tt_temp_-40/cells.spice.

The extracted coupling from X to the output barely moved, because the drain
and source columns of M1 still face each other over the device's full width.
The narrower core lost other wiring on X, mostly to VSS, EH and the
neighbouring rails of the channel. With the capacitors left at 6 and 11.4 um,
dac_step at ss 125 C rose from 144.6 to 157.5 uV. That run's deck was then
rerun by hand with xcch enlarged in its cells.spice (`ngspice -b run.sp` in a
copy of the run folder of ss_cold temp=125 or temp=-40, with
`set ngbehavior=hsa` in .spiceinit as the signoff runs have it, which
reproduces their figures exactly):

| xcch side (um) | 6.0 | 6.1 | 6.2 | 6.3 |
|---|---|---|---|---|
| err_40ns_uv at ss 125 C | 157.5 | 147.3 | 136.6 | 125.3 |
| err_40ns_uv at ss -40 C | 146.3 | 146.3 | 146.1 | 145.6 |

The VBEH tail at ss 125 C falls by about 4 uV for each fF added to XH, and
the -40 C figure hardly moves. The Miller capacitors are therefore sized to
hold the whole capacitance on each X node, drawn capacitor and extracted
wiring together, at its value before the change.

| Capacitance at typical (fF) | 10-um fingers | Wide fingers |
|---|---|---|
| xcch, drawn | 76.6 (6 x 6 um) | 81.6 (6.2 x 6.2 um) |
| XH to VBEH, extracted | 24.0 | 24.3 |
| XH wiring in all, extracted | 66.2 | 62.1 |
| XH in all (wiring and xcch) | 142.7 | 143.7 |
| xccl, drawn | 268.6 (11.4 x 11.4 um) | 270.9 (11.45 x 11.45 um) |
| XL to VBEL, extracted | 31.3 | 31.8 |
| XL wiring in all, extracted | 71.9 | 70.4 |
| XL in all (wiring and xccl) | 340.5 | 341.3 |

The drawn values use the kit's typical 2.0 fF/um2 and 0.19 fF/um. The taller
p-wells also add about 13 fF from each output to VDD (VBEH 59 to 72 fF, VBEL
58 to 72 fF).

The figures below come from the extracted layout, before and after the
change, with the other blocks as schematics. dac_step is
`signoff sim signoff/ricochet.toml dacstep -j 2` (err_40ns_uv in uV, limit
20 uV), wake is `signoff sim signoff/ricochet.toml wake -j 2` (t_wake_us), and
the refop rows come from `signoff run signoff/refcore.toml`, which passes with
drc, lvs and pex clean.

| Figure | Corner | 10-um fingers | Wide fingers |
|---|---|---|---|
| dac_step (uV) | tt -40 C | 4.7 | 6.2 |
| | tt 125 C | 33.4 | 33.3 |
| | ss_cold, ss_hot -40 C | 145.1 | 146.0 |
| | ss_cold, ss_hot 125 C | 144.6 | 134.9 |
| | ff_hot -40 C | 0.8 | 0.9 |
| | ff_hot 125 C | 6.4 | 6.5 |
| wake (us) | worst, ss 125 C | 0.6925 | 0.6918 |
| refop low_v (V) | lowest, ss 125 C | 0.2387 | 0.2397 |
| refop high_v (V) | highest, ff -40 C | 0.4457 | 0.4449 |
| refcore current (uA) | tt 27 C | 146.5 | 146.0 |

dac_step stays unmet, worst 146.0 uV at ss -40 C against 145.1 uV before.
tc (`signoff sim signoff/ricochet.toml tc -j 1`) gives 0.349 and 0.435 %/C
at the ends of the trim range and a gap of 7.60 ppm/C, against 0.349, 0.434
and 7.58 before.
follower_loop (`signoff sim signoff/ricochet.toml fvf_stab -j 1`, on the
schematic loop) moves from 55.92 to 56.06 degrees at its worst corner
(ss_hot) with the larger capacitors.

The whole deck gains the most. `/usr/bin/time -v signoff sim
signoff/ricochet.toml whole --corner tt -j 1` took 875.3 s of user time on
the extracted wide fingers against 1021.5 s on the extracted 10-um fingers,
the two run at the same time, with mean_error -0.0052 and -0.0049
(doc/notes/whole_runtime.md).
