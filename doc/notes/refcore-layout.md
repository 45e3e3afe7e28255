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
| bottom | 3x3 pnp array (1x unit in the centre, eight around it on a met1 ring); the high and the low follower cell side by side, each with M1 and M3 in one deep n-well p-well whose body tap joins their sources; M2, the power-down clamps of X and the inverter's nfet in one VSS guard ring; the divider string in its own VSS guard ring, with a shorted dummy unit at each end |
| channel | one met3 rail a net |
| top | every pfet in one n-well with its VDD ring (bias diode, the two emitter sources side by side, the two follower sources side by side, the power-down switches); the five degeneration resistors; the two Miller capacitors and the 2 pF emitter capacitor |

Each pin reaches its net's rail on a straight stub, met2 from below and met4
from above, so that no two wires of one layer cross. The script stops with an
error when two stubs come closer than 0.7 um.

## What the extraction changed

The first extraction matched the schematic in LVS but not in behaviour, in
two ways. Both were found with `signoff sim signoff/ricochet.toml dacstep
--corner tt,ss_cold`, once on the extraction and once with `--schematic`.

The divider's top unit (181.75 um) was drawn as eight units in series to keep
the bottom row low. LVS merges series resistors, so it passed, but every unit
adds the resistance of its two contact heads, and VCTP came out 3 % lower on
the extraction (62.1 against 64.2 mV at tt -40 C). The schematic now has the
same eight units, so the two agree.

The interleaved drain and source fingers of M1 couple X to the output by
25 fF in the high cell and 32 fF in the low cell, on top of the 0.1 pF and
0.3 pF Miller capacitors. With the capacitors as first drawn, dac_step on the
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
