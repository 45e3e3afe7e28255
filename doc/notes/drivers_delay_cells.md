# drivers: delay cells and device count

The non-overlap stage first used sky130_fd_sc_hd__dlygate4sd3_1. At ss with
-40 C ngspice stops with a fatal BSIM4 parameter check (Dsub and Pclm
negative) on that cell's 0.42 x 0.5 um hvt PMOS, because the combined model
bin is out of range there. Every delay in the block is now a chain of
hand-drawn long-channel inverters, which simulate at every corner.

The first whole-macro run showed that the drivers held 653 of the macro's
1069 transistors, because the kit's buf_16, inv_16 and delay cells are drawn
finger by finger, and the whole deck then needed some 45 minutes at tt. The
switch loads are only 50 to 200 fF, so every buffer, clamp and gate is now a
hand-drawn inverter, NAND or NOR (4 um and 2 um at most). Only the clock
gate latch (sky130_fd_sc_hd__dlclkp_1) and the two synchroniser flops
(dfrtp_1 and dfrtn_1) remain kit cells. The block holds 212 transistors, 76
of them in those three cells.

The first clock gate put CLK straight onto the dlclkp. Its internal clock
inverters then drew 0.40 uA at ff 125 C with EN low. A NAND with the
buffered EN stops CLK ahead of the latch, and GATE follows EN through two
inverters of 1 um length.
