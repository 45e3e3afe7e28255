# whole: reference sampled into the next DAC step

The first whole runs at the four corners printed a mean error of -0.074 at
ss_cold while the bitstream mean itself was right. The bench read the
reference nodes 2.8 slots after DSTB rose. At ss_cold DSTB comes about 10 ns
behind the clock, so that instant fell on the next cycle's DAC step, and the
averaged V_REF read 58.9 mV in place of 74.2 mV. The nodes are now read in
the middle of slot s3, 2.5 slots after DSTB, where the reference has long
settled from the step of s0. tests/test_whole.py holds a case with a 10 ns
DSTB delay and a disturbed reference at every cycle start.
