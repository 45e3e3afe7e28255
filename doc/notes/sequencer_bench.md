# Sequencer testbench and d_cosim

Icarus 13 returned 1 from `$isunknown` on a concatenation of ten known
zeros, so the reset check failed on a correct design. The testbench packs
the outputs into one vector and tests `^outs !== 1'bx` instead.

d_cosim maps the first node of a vector to its most significant bit. A
first wrapper assumed the opposite, and the sequencer ran its clock from the
comparator. The wrapper now names each bit explicitly, most significant
first.
