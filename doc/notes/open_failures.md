# Open failures of the whole-macro sign-off runs

The failures of the first sign-off run that concerned the logic, the
drivers and the power-down bench are closed:

| Failure | Cause | Fix | Note |
|---|---|---|---|
| ipd at ff_hot, 210.5 uA in power-down | the comparator's symmetric SR latch rested at its metastable point | PD holds RESETB low | drivers_power_down.md |
| ipd at ff_hot, READY four periods early | with trtol=7 the transistor-level kit flops also clocked on the falling clock edge | trtol=1 in the transistor-level power-up testbench; ARSTN released on the falling edge | wake_timing.md |
| whole at ss_cold, time reversal in the Icarus shim | d_cosim cannot back up with a rejected time step | the sequencer runs as XSPICE event models | sequencer_bench.md |
