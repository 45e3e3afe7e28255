# refcore: power-down leakage through the wide M3

In the first cut the bias and refcore together drew 4.3 uA in power-down at ff, 1.98 V and 125 C, against a refcore share of about 1 uA. The high cell's M3 (672 um of nfet_01v8_lvt) leaked 3.6 uA from VDD with its gate on the collapsed emitter, and the current returned through M1 into the pull-down on X.

Each M3 drain now goes to VDD through a pfet_01v8_hvt header (20/0.35 and 4/0.35) that PD turns off. The operating-point current of bias and refcore in power-down is now 0.44 uA at ff and 125 C and 0.07 uA at tt and 125 C. These are DC figures, and the ipd testbench remains the reference.
