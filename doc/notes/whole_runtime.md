# whole: run time of the whole-macro deck

The first whole-macro run at tt did not finish within 30 minutes. Two causes
were found from ngspice's own counters on a 14 us cut of the same deck.

The drivers held 653 of the macro's 1069 transistors, most of them in
fingered kit buffers and delay chains (see drivers_delay_cells.md), so every
Newton iteration cost about 5 ms of device evaluation. Slimming the drivers
brought the macro to 667 transistors.

The XSPICE bridges of the d_cosim sequencer make ngspice cut trtol from 7
to 1, which tightens the truncation-error control and roughly triples the
number of time points. The whole and ipd decks set `option xtrtol=7`, the
usual analog setting, and KLU. A 14 us cut then took 204 s against more
than 7 minutes before.
