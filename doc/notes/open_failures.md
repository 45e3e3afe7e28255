# Open failures of the first whole-macro sign-off run

These were seen in the first `signoff run` of the whole design and are
listed in signoff/pending. None has a fix yet.

## ipd at ff_hot: 210 uA in power-down

At ff, 1.98 V and 125 C the power-down bench reads 210.5 uA against 0.68 uA
at tt. An operating point of the same deck shows PD and RST high and ARSTN
low, as they must be, but the comparator's SR latch sits balanced with about
50 uA through each of its output gates. STROBE is held low in power-down, so
nothing moves the latch off that point in the transient. In silicon noise
would settle it, but the latch also has no defined state in power-down. A
reset of the latch by PD, or a small built-in imbalance, is the likely fix.

## ipd at ff_hot: READY four clock periods early

In the same run READY rose 10.92 us after EN, four CLK periods short of the
11.12 us seen at tt and ss. That is the length of the two synchronisers, so
the logic appears to have left reset before EN rose. The cause is not found,
and the waveforms of that run were not kept. The next step is to rerun the
deck at ff_hot saving ARSTN, CLKG, VDDL and the sequencer's first flops.

## whole at ss_cold: time reversal in the Icarus shim

The whole deck at ss_cold stopped 30 us into the run with "time reversal in
Icarus Shim VPI". The d_cosim sequencer cannot step back when ngspice
rejects a time point after the logic has advanced. The same corner ran to
the end with the earlier refcore, before its X-node
snubbers went in (mean error -0.0038 when its waveforms were read again
with the present sampling point), so the failure depends on where the
rejected steps fall.
The deck sets xtrtol=7 for run time (whole_runtime.md), which allows more
rejected steps than the XSPICE default of 1. A smaller xtrtol or a
breakpoint at every CLK edge are the first things to try.
