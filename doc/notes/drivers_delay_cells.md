# drivers: delay cells at ss cold

The non-overlap stage first used sky130_fd_sc_hd__dlygate4sd3_1. At ss with
-40 C ngspice stops with a fatal BSIM4 parameter check (Dsub and Pclm
negative) on that cell's 0.42 x 0.5 um hvt PMOS, because the combined model
bin is out of range there. The cell is replaced by
sky130_fd_sc_hd__clkdlybuf4s50_1, which simulates at every corner. Eight of
them in each feedback path give a gap of 2.7 ns at ff_hot and 5.5 ns at
ss_cold.

The first clock gate put CLK straight onto sky130_fd_sc_hd__dlclkp_1. Its
internal clock inverters then drew 0.40 uA at ff 125 C with EN low, against
0.5 uA for the whole block. A NAND with the buffered EN now stops CLK ahead of
the latch, and GATE follows EN through one delay cell.

The first whole-macro run showed that the drivers held 653 of the macro's
1069 transistors, because the kit's buf_16, inv_16 and the two chains of
eight delay cells are drawn finger by finger. The whole deck then needed
about 5 ms of device evaluation per Newton iteration and some 45 minutes at
tt. The switch loads are only 50 to 200 fF, so the buffers are now
hand-drawn inverter pairs (4 um and 2 um at most), and each feedback delay is
four inverters with 1.5 um channels. The drivers fell to about 220
transistors. The phase gap is 3.3 ns at ff_hot and 6.0 ns at ss_cold
(drivers and sequencer alone, 3 us transient).
