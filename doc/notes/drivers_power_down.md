# drivers: supply domains, power-down and break-before-make

## Supply domains

The drivers block has two supplies. VDD feeds only what must work while the
macro is powered down or waking up: the EN buffer, the hvt header that makes
VDDL, the clock gate, the reset synchroniser, and the clamps and drivers of
PD, RST and READY. Every other driver (CH, DAC, the bit, STROBE, the two
phases and their non-overlap stages, DOUT and DSTB) sits on VDDL with the
sequencer, so its leakage stops when the header opens.

Every PMOS on VDD is hvt. A standard pfet_01v8 of 0.15 um length leaks
about 150 nA per um at ff, 1.98 V and 125 C (operating point of single
devices at the ff_hot corner), against about 1 nA per um for the hvt device
and 0.04 nA per um for a standard one of 0.25 um. The earlier drivers used
standard PMOS of 2 to 4 um in the always-on inverter pairs, which explains
most of the 3.72 uA that they drew at ff_hot.

| Quantity | Run | Result |
|---|---|---|
| drivers alone, EN low, CLK running, ff_hot | ngspice transient of cells/drivers.sp with switch and host loads, 1 to 2 us average of i(vdd) | 22.5 nA |
| drivers alone, EN low, CLK running, ss_hot | the same deck | 4.4 nA |

## Outputs in power-down

When VDDL is cut the gated drivers stop driving. ENN, which is high only
while EN is low, turns on a small NMOS on each gated output that reaches an
analog gate or the host (CH, CHB, DAC, DACB, D, DB, both phases and their
complements, STROBE, DOUT, DSTB), so none of them floats. With all of them
at VSS and RST high the cdac rests in its neutral state, the int2 plate
gates and the comparator's StrongARM see static low inputs, and no gate on
VDD draws crowbar current. Signals from VDD into the cut domain (CLKG,
ARSTN and the comparator's output) are all low in power-down.

In a run of the power-down testbench at ff_hot with EN held low for 2 us
(CLK running, schematic), between 0.5 and 2 us
RST and PD sat at 1.98 V and VDDL at 1.2 mV, while CLKG, ARSTN, the
comparator output and READY stayed at 0 V.

The clamps of PD, RST and READY are NAND gates with ARSTN. While ARSTN is
low their NMOS stacks are cut, so a logic output that floats as VDDL falls
draws no current.

The comparator takes PD. It pulls RESETB low, so the SR latch rests with its
output low. Left with both latch inputs high, the symmetric latch settled at
its metastable point and drew 205.8 uA at ff_hot. The latch and its buffers
now use hvt PMOS for the same leakage reason as above.

## Break-before-make

CH and CHB, and DAC and DACB, each come from a `drivers_bbm` pair. Each side
is a NOR whose second input is the other side's output, followed by two
inverters. A rising output therefore starts only after the other output has
fallen below the NOR's threshold (about 0.6 V with the narrow series PMOS),
and the gap is one NOR and two inverter delays. The gap is measured where
the falling output and the rising one cross 20 % of VDD, because the cdac's
NMOS switches are off below about 0.4 V.

| Corner | DAC gap at 20 % | DAC gap at 50 % | CH gap at 20 % | CH gap at 50 % |
|---|---|---|---|---|
| ss_hot | 0.24 ns | 0.46 ns | 0.27 ns | 0.73 ns |
| ff_hot | 0.12 ns | 0.25 ns | 0.12 ns | 0.40 ns |

These come from the same drivers-alone deck (schematic, 90 fF on DAC and
DACB, 200 fF on CH and CHB). The whole testbench prints the gaps of the
first DAC and CH edges after READY, at 20 % of VDD, with the cdac and ota1
as loads:

| Corner | gap_dac_rise_ns | gap_dac_fall_ns | gap_ch_rise_ns |
|---|---|---|---|
| tt | 0.18 | 0.16 | 0.19 |
| ss_cold | 0.30 | 0.29 | 0.32 |
| ss_hot | 0.24 | 0.24 | 0.24 |
| ff_hot | 0.13 | 0.12 | 0.11 |

Each row is one run of `signoff sim signoff/ricochet.toml whole --corner
CORNER` (schematic).

The phases keep their NOR pair with a feedback delay, now two inverters of
2 um length in place of four of 1.5 um. The gap between PHI1 falling and
PHI2 rising is 2.85 ns at ff_hot and 5.1 ns at ss_hot in the same deck.

## Reset synchroniser

The first stage (sky130_fd_sc_hd__dfrtp_1) takes the first rising edge of
CLKG after EN rises, and the second (sky130_fd_sc_hd__dfrtn_1) the falling
edge that follows. ARSTN therefore rises half a period (24.4 ns) after the
first rising edge and half a period before the next one, which is the first
edge that the sequencer's flops can use. In the drivers-alone deck ARSTN
rose 25.0 ns after the first rising edge of CLKG at ff_hot and 25.5 ns at
ss_hot.
