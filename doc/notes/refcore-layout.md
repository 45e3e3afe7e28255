# refcore: the drawn core

layout/refcore.py draws the reference core of cells/refcore.sp with
klayout.db alone. It reads the kit's fixed pnp_05v5_W0p68L0p68 cell from
$PDK_ROOT when it runs, and draws every other device itself. Run
`python3 layout/refcore.py build/gds/refcore.gds` (or `make
build/gds/refcore.gds`) to draw it, and `signoff run signoff/refcore.toml` to
check it (drc, lvs, pex, the refop rows on the extraction and the planted
fault). `python3 layout/picture.py build/gds/refcore.gds
doc/refcore_layout.png` redraws the picture.

Every device size sits in the tables at the top of the script (FETS,
DEGENERATION, the divider lengths and the capacitor sides). When you retune
cells/refcore.sp, change the same entry there and rerun the sign-off, because
LVS compares the two within 1 %.

## Floorplan

The core is 355 by 179 um. A channel of met3 rails, one a net, runs across
its middle. Each pin reaches its net's rail on a straight stub, met2 from
below and met4 from above, so no two wires of one layer cross. The script
stops with an error when two stubs on one side come closer than 0.7 um. The
channel is placed 3 um above the tallest block of the lower row, so it moves
by itself when a block grows.

| Row | Contents, left to right |
|---|---|
| lower | pnp array in its guard ring; follower island; M2, the X clamps and the inverter's nfet in one VSS guard ring; the lambda divider with the base lift |
| channel | 35 met3 rails at a 0.9 um pitch |
| upper | every pfet in one n-well with its VDD ring; the six degeneration resistors (res_high_po_1p41); the two Miller capacitors; the two emitter capacitors; the dummy load on VBEL |

The rails of the two follower cells are ordered VBEH, XH, D3H, PDB, PD, D3L,
XL, VBEL, so that the two X rails never run side by side.

## pnp array

The 81 units form a 9x9 common-centroid array at a 3.72 um pitch, where
neighbouring collector rings abut. The nine 1x units (EH) fill the centre
3x3 and the 72 8x units (EL) surround them. A ring of 40 dummy units makes
the array 11x11, so that every active unit has a neighbour on each side.
Each dummy has its emitter tied to its base on li, so it stays off. LVS keeps
a device whose terminals are not all on one net, so the dummies are listed in
cells/refcore.sp as xqd1 to xqd40.

Every row carries met2 tracks for T0 (the bases), EL and, in the three centre
rows, EH. The T0 tracks end on a met1 bus on the left and the EL tracks on one
on the right. The EH tracks join on a met3 spine in the centre column, which
leaves the array at its top. A VSS p-tap guard ring surrounds the array 2.6 um
out, and li bridges at every column join it to the collector rings.

## Follower island

M1 and M3 of both cells share one deep n-well on VDD. An n-well strip with
its own VDD tap splits it into two p-wells, one a cell, because the bodies are
on different outputs. The low cell is the mirror image of the high cell about
the strip, so each M1 sits next to the strip with its M3 outside it. Each
device carries a dummy finger at both ends, with its gate and outer column
on the cell's output, so both M1 see the same edges. Each p-well has a p-tap
body ring that joins the sources of M1 and M3 along its lower side.

| Device | W/L (um) | Fingers x width (um) |
|---|---|---|
| M1, both cells | 182/0.25 | 2 x 91, and two dummies |
| M3, both cells | 200/0.25 | 4 x 50, and two dummies |
| M2, both cells | 20/0.5 | 1 x 20 |
| emitter sources (xmpe1, xmpe8) | 45/1 | 1 x 45 |
| follower sources (xmpfh, xmpfl) | 104/1 | 2 x 52 |
| bias diode (xmpd) | 20/1 | 1 x 20 |
| lift source (xmpb) | 285/1 | 5 x 57 |
| M3 supply switches (xmch, xmcl) | 20/0.35 | 1 x 20 |
| power-down switches and the inverter | 0.42 or 0.84/0.15 | 1 |

Magic extracts every finger as a transistor of its own, so the fingers are
few and wide. The kit's widest BSIM4 bin covers 7 to 100 um, so no finger
may be wider than 100 um. The tall fingers are held within 15 um of a tap by
the body rings in the island and by the tap columns between neighbours in
each fet row (LU.2.1 and LU.3).

## Resistors and capacitors

The divider is one row of res_high_po_5p73 units in a VSS guard ring, with a
shorted dummy at each end: the lift resistor (l = 19.5 um) from VSS to T0, 15
units of 3.41 um from T0 to T15, and 8 units of 17.04 um from T15 to VBEH.
Neighbours are flipped so that they join head to head on met1, and where two
heads differ in height the join bends through the gap between them. The
dummy load (7 units of 3.41 um and 8 of 17.04 um from T0 to VBEL) is drawn the
same way in the upper row. The Miller capacitors (8 by 8 um) and the emitter
capacitors (42 by 42 um, returned to T0) are drawn as pairs by one function.

## Extraction

The figures below come from `signoff run signoff/refcore.toml` on the first
drawing of the new core, before the sizes were settled (M3 260/0.25, the
divider at half its length, the emitter capacitors returned to VSS), read from
its extracted netlist of the tt corner. The settled core has the same device
count, and its wiring capacitance is given in the README from the CI run.

| Devices in the extraction | Count |
|---|---|
| pnp units (81 active, 40 dummies) | 121 |
| transistors (19 devices of the schematic as 31 fingers, and 8 dummy fingers) | 39 |
| res_high_po units (45 of the schematic and 4 shorted dummies) | 49 |
| MIM capacitors | 4 |
| total | 213 |

The wiring capacitance is 2006.6 fF in all (refcore.wiring_fF), in 286
capacitors.

| Net | Wiring in all (fF) | Largest parts (fF) |
|---|---|---|
| XH | 77.3 | 28.6 to VBEH, 21.6 to VSS |
| XL | 78.6 | 28.5 to VBEL, 19.9 to VSS |
| VBEH | 225.7 | 124.8 to VDD, 32.7 to D3H |
| VBEL | 218.6 | 123.2 to VDD, 32.9 to D3L |
| EH | 158.5 | 98.3 to VSS, 14.1 to T0 |
| EL | 217.5 | 121.9 to VSS, 49.2 to T0 |
| T0 | 191.1 | 109.6 to VSS |

LVS passes without these, but several of them matter:

- Each X node has about 28.5 fF to its output, on top of the 134 fF or so
  of its Miller capacitor. The two cells match within 0.1 fF.
- Each output has about 124 fF to VDD, most of it the junction of its p-well
  to the deep n-well.
- XH and XL are coupled by less than 0.1 fF, and VBEH and VBEL by 4.5 fF.
- EL has 49.2 fF to T0 against 14.1 fF for EH, because EL's tracks run next
  to the T0 track in nine rows and EH's in three.

## Open points

In the same run, ref_window_low reads 0.1813 V at ss_cold 125 C (at least
0.2 V). The schematic gives 0.1815 V there (`signoff sim
signoff/refcore.toml refop --schematic`), so the shortfall comes from the
circuit and not from the layout. refcore_current reads 205.8 uA at tt against
the plan's budget of 220 uA.
