Design review
=============

The plan was read against the specification before design work started, by
hand calculation from the kit's models and Liberty files. A second reading of
the plan added findings 13 to 15. Each finding that held is listed here with
its failing case, its severity, the fix that the design carries, and the
bench, row or run that covers it. Rows are those of ``signoff/ricochet.toml``
and its locked limits.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - Resetting the summing nodes while the plates held V_S and the DAC code
       stored both. At tt with +20 mV one chop half saw -1.0 of full scale
       and the other 1.41, x1 clipped, and the mean error was about -0.2.
     - blocks main rows
     - While RST is high the cdac holds a neutral state (C_IN on VSN, C_PTAT
       on VBEL, CTAT plates on VSS), and the chop counter starts from zero
       when rst falls.
     - whole (main_typical, main_corners)
   * - 2
     - The power-down bench left out the logic, whose flops leak about 18 nA
       each at 100 C at ff, 1 to 3 uA for the sequencer at 125 C.
     - blocks pd_current
     - An hvt header cuts the logic's supply in power-down, with always-on
       clamps. The power-down bench runs the sequencer's gate netlist at
       transistor level.
     - ipd (pd_current) at every corner at 125 C
   * - 3
     - The reference's white noise reaches the band at full density because
       d squared is 1. With two pnp at 2 uA the total was 71 nV/rtHz at V_S,
       73.9 dB at ss_hot, while a model with only the OTA's noise printed
       77.5 dB.
     - blocks dynamic_range
     - Emitters at about 8 uA with degenerated sources, followers with gm of
       0.4 mS or more. The model must take the refcore's .noise too.
     - model (dynamic_range), not built yet and listed in signoff/pending
   * - 4
     - Coarse trim on one side and fine on the other left a mid-level of up
       to 16 mV at the summing node, so +50 mV at ss_cold reached 0.95 of
       full scale.
     - blocks full scale
     - Both sides carry identical coarse and fine CTAT caps (cells/cdac.sp).
     - full-scale run on the model and the whole deck, not built yet and
       listed in signoff/pending
   * - 5
     - At -40 C with the highest-TC code V_REF falls to about 66 mV, so
       50 mV is 0.76 of full scale, and each mV of OTA offset adds 3.6 mV.
     - blocks full scale
     - The loop is stable to 0.9 of full scale, and the OTA offset must stay
       below 1 mV (3 sigma).
     - offset (ota_offset); full-scale run listed in signoff/pending
   * - 6
     - A TC target of 0.34 to 0.44 %/C with 7 ppm/C steps needs at least
       157 steps, and 128 codes give about 112.
     - blocks tc_gap
     - Design range 0.35 to 0.43 %/C with steps below 8.6 ppm/C, a coarse
       step of at most 8 fine steps, coarse taps closer at the high-TC end.
     - tc (tc_low, tc_high, tc_gap and the mismatch rows)
   * - 7
     - A 40 kOhm divider gave the coarse tap a 7.8 ns time constant, so it
       reached 20 uV only after 62 ns.
     - blocks dac_step
     - One divider of 16 kOhm or less, and dac_step takes the worst of the
       four sampled nodes. The row is still missed by the follower loops
       themselves (about 0.4 mV at 40 ns after three recorded attempts), and
       it stands in signoff/pending.
     - dacstep (dac_step) at -40 and 125 C
   * - 8
     - With the output chopper only at the NMOS folding nodes, the PMOS
       loads' mismatch stayed at DC, 2.9 mV sigma at V_S.
     - blocks accuracy under mismatch
     - A second output chopper at the PMOS cascode sources.
     - offset (ota_offset_chopped, 8 mismatch samples)
   * - 9
     - With the followers' bulk on VSS the body effect scaled VBEH - VBEL by
       about 1/1.18, so V_REF was about 84 mV at 27 C.
     - costs margin
     - The followers sit in isolated p-wells with the body tied to the
       output.
     - tc (vref_27c_mv in its log), fvf_stab
   * - 10
     - At 15 minutes a deck, the whole deck and the model at four corners
       and faults rerunning long rows took CI to 36 to 50 minutes.
     - blocks the CI aim
     - Faults aim at short rows, and the whole deck is budgeted at
       10 minutes of one thread.
     - CPU times recorded in the README
   * - 11
     - The settle count did not end on a chop boundary, so a free-running
       chop counter cut the burst to 184 cycles.
     - cosmetic
     - The chop counter starts when rst falls, and READY is stated at
       11.1 us.
     - tests/seq_tb.sv (pytest); wake_sequence row of the ipd bench
   * - 12
     - V_REF averaged over the whole run includes the DAC droops and reads
       1 to 3 % low.
     - costs margin
     - The whole bench samples the reference nodes in the middle of slot s3
       of each cycle, clear of the DAC step of s0 and of the next cycle's.
     - whole (main_typical), ricochet/whole.py and tests/test_whole.py
   * - 13
     - The gated sequencer had no reset when its supply returned. After a
       long power-down, the flops power up at random, and a wake count that
       comes up near 55 raises READY before the bias has started.
     - blocks main rows after power-down
     - The drivers generate ARSTN in the always-on domain, a two-stage
       synchroniser reset by EN and clocked by the gated clock, so every
       logic flop is held in reset until two clock periods after EN rises,
       when the gated rail is up. The drivers clamp every logic output while
       ARSTN is low.
     - ipd runs the gate netlist at transistor level through EN low to high
       (wake_sequence row: READY 11.0 to 11.3 us after EN)
   * - 14
     - Dynamic range read from the decimated output hides 2.6 dB, because a
       sinc3 of ratio 256 passes only 0.55 of the white noise power in
       0 to 10 kHz. Anything up to 95 nV/rtHz would pass.
     - blocks dynamic_range
     - The model must integrate the spectrum of the undecimated bitstream
       from 0 to 10 kHz, scaled by V_REF, and its test must use white noise
       of known density.
     - model, not built yet and listed in signoff/pending with this rule
   * - 15
     - The summing nodes float for as long as EN stays high. A node that
       leaks 100 pA moves 14 mV per ms and reaches the end of the OTA's
       input range after some 20 ms.
     - blocks long bursts
     - A burst (EN high) is limited to 50 ms, stated in the port table.
       Simulated with the cdac's own switches at ff, 1.98 V and 125 C, the
       floating nodes leak about 2 pA and drift about 0.3 mV per ms.
     - leak bench at every corner (burst_drift row), drift over a whole
       50 ms burst
