# Bias start-up

The first start-up circuit held the bias in a false state below about 1.8 V at tt and failed to start at all at ss cold. Its start device ran from VPG to VNG, and a single pull-up of W/L = 1/8 was stronger than the sense device, so the sense node stayed high and the start device joined VPG to VNG with a few uA flowing. The start device now pulls VPG to VSS, the pull-up is three stacked W/L = 0.42/4 devices, and the sense device is a 2x copy of the unit diode, so it always wins once the core runs.

The first bias_start runs reported 21 us after power-down release at tt although every node had settled in 0.3 us. Trapezoidal integration left a slowly decaying ringing in the ammeter currents. The testbench now uses gear integration.

The testbench loads were first W=8 L=2 diodes, whose Vsg of about 1.38 V at ss cold left the bias output below 0.3 V during the supply ramp, so the ramp case took 4.5 us. The receiving diodes are now W=40 L=1 (weak inversion) and the ramp case takes 2.6 us at ss_cold.
