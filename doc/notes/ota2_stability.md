# ota2: first attempts at a stable common-mode loop

## Symptom

The first ota2 held its outputs near 0.19 V after reset, and the next version
showed 35 dB of common-mode loop gain with the wrong sign and 11 degrees of
margin.

## Cause and fix

Reset ties the amplifier's inputs to its outputs, and the summing nodes float,
so the input common mode follows the output common mode through Ci. With the
pull-up taken only from the input pair's mirror, the state with the pair off
was stable. A small fixed pull-up (0.5 uA a side) from the bias diode, with the
common-mode loop acting on the NMOS sinks, removes it.

The tail then sat in triode, because it shared its gate with the 0.9 V
common-mode reference. Through the floating summing nodes this made a positive
common-mode path larger than the common-mode feedback. The tail now has its own
low-overdrive bias diode, and the reference diode is separate.

The remaining 11 degrees came from two internal poles of the folded sense
current. Miller caps of 53 fF from each output onto the sink gate give 81
degrees at every corner and leave the differential loop alone.

## ss cold

At ss cold 1.62 V the transmission gates were nearly off near 0.9 V, and the
charge transfer had not finished at the end of phi2. The switches are now
lvt NMOS of 0.5 um length, VCM was lowered to about 0.8 V, and the input pair
was made 20 x 1 um so that its VGS leaves the tail saturated at that VCM.
