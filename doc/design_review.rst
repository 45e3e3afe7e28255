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
       on VBEL, CTAT plates on VCTZ, the CTAT zero), and the chop counter starts from zero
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
     - model (dynamic_range): its fit takes the refcore's .noise of VBEH -
       VBEL (21.1 nV/rtHz at 2.56 MHz at ss_hot, 42.1 nV/rtHz at V_S) with
       ota1's. The first ota1 left only 0.19 of V_S at its input and missed
       the row at ss_hot (72.57 dB); three recorded attempts on ota1 brought
       it to the limit (doc/notes/dynamic_range.md, doc/notes/model.md)
   * - 4
     - Coarse trim on one side and fine on the other left a mid-level of up
       to 16 mV at the summing node, so +50 mV at ss_cold reached 0.95 of
       full scale.
     - blocks full scale
     - Both sides carry identical coarse and fine CTAT caps (cells/cdac.sp).
     - make fullscale on the model and the whole deck (doc/notes/fullscale.md)
   * - 5
     - At -40 C with the highest-TC code V_REF falls to about 66 mV, so
       50 mV is 0.76 of full scale, and each mV of OTA offset adds 3.6 mV.
     - blocks full scale
     - The loop is stable to 0.9 of full scale, and the OTA offset must stay
       below 1 mV (3 sigma).
     - offset (ota_offset); make fullscale (doc/notes/fullscale.md)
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
       sampled nodes.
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
       10 minutes of one thread. The whole deck runs once a corner, in the
       whole bench, which also fits the model and prints mean_gap, so the
       model's fault reruns the model bench at ss_hot without it.
     - CPU times recorded in the README: 35 and 37 minutes of wall time on
       8 cores, 166 and 185 minutes of one thread, in two clean-clone runs
   * - 11
     - The settle count did not end on a chop boundary, so a free-running
       chop counter cut the burst to 184 cycles.
     - cosmetic
     - The chop counter starts when rst falls, and READY is stated at
       11.1 us.
     - tests/seq_tb.sv (pytest); wake_sequence row of the whole bench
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
     - powerup runs the gate netlist and the drivers at transistor level
       from power-down through reset release (powerup_reset: no flop set
       when ARSTN rises, at every corner); wake_sequence (whole) holds READY
       at 11.0 to 11.3 us after EN
   * - 14
     - Dynamic range read from the decimated output hides 2.6 dB, because a
       sinc3 of ratio 256 passes only 0.55 of the white noise power in
       0 to 10 kHz. Anything up to 95 nV/rtHz would pass.
     - blocks dynamic_range
     - The model must integrate the spectrum of the undecimated bitstream
       from 0 to 10 kHz, scaled by V_REF, and its test must use white noise
       of known density.
     - model: dr_db comes from the spectrum of the undecimated bitstream
       (ricochet/spectrum.py), tested on white noise of known density and
       on a linear second-order modulator (tests/test_spectrum.py)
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

Review of the first cut
-----------------------

The first whole-circuit cut was read as netlists and waveforms and its
benches were rerun in part. Findings 16 to 29 come from that reading, 30 to
35 from a further reading of the revised plan, and 36 and 37 from whole runs
at inputs that the benches do not drive. Figures in the last column name
their bench and say whether they come from the schematic or the extracted
core.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 16
     - The follower loop was too slow for the DAC step: 315 uV left at
       40 ns at tt 125 C. A 0.5 pF X-node snubber set a 10 to 14 MHz
       crossover, 1 to 2 pF of follower gate hung on a 3 to 4 kOhm emitter,
       and a 40 pF reservoir behind 0.9 kOhm formed a 36 ns doublet.
     - blocks dac_step
     - Rebuilt stage: W0p68 emitters at 28 uA, M1 140/0.25 in moderate
       inversion (about 0.4 pF on an emitter), a Miller capacitor from X to
       the output, no reservoir (doc/notes/refcore-dacstep.md).
     - dacstep on the extracted core through the drivers; fvf_stab
   * - 17
     - VBEL fell below the 0.2 V floor when hot (0.156 V at fs 125 C).
     - blocks the follower window
     - The denser emitters lift V_EB. Rows of the project's own,
       ref_window_low and ref_window_high, hold VBEH and VBEL in 0.2 to
       0.5 V.
     - refop at every corner on the extracted core and at every crossing
       (doc/crossings.md)
   * - 18
     - dacb was made from dac through one inverter, so both were high for
       an inverter delay and shorted VBEH to VBEL through the cdac.
     - costs margin
     - dac/dacb and ch/chb come from NOR pairs that wait for the other
       output to fall. dacstep now drives the cdac through the drivers
       block.
     - dacstep; gaps of 0.24 ns (dac) and 0.27 ns (ch) at ss_hot, 0.12 ns
       at ff_hot, from a deck of the drivers alone (doc/notes/drivers_power_down.md)
   * - 19
     - The comparator's symmetric SR latch sat at its metastable point in
       power-down, 205.8 uA at ff_hot.
     - blocks pd_current
     - PD pulls RESETB low, so the latch rests with its output low.
     - ipd at every corner (pd_current)
   * - 20
     - With the latch cleared, the always-on drivers, header and gated
       logic still drew 3.72 uA at ff_hot.
     - blocks pd_current
     - Only the EN buffer, clock gate, synchroniser and the pd, rst and
       READY clamps and drivers stay on VDD, with hvt PMOS. The rest moves
       to the gated rail and is held at VSS in power-down.
     - ipd (pd_current, 0.94 uA at ff_hot on the schematic); the drivers
       alone draw 22.5 nA there
   * - 21
     - ARSTN was released 30 to 35 ps after the CLKG edge that clocks the
       sequencer, so the count started one clock later at some corners,
       and READY came four clocks early at ff_hot.
     - costs margin
     - The synchroniser's second stage takes the falling edge of CLKG. The
       early READY came from the transistor-level kit flops clocking on
       the falling edge with ngspice's default trtol; the transistor-level
       power-up deck sets trtol=1 (doc/notes/wake_timing.md).
     - powerup (powerup_first_strobe 257.1 to 257.7 ns, one clock either
       way fails; powerup_strobe_period 195.31 ns) and whole
       (wake_sequence) at every corner
   * - 22
     - The first bit flagged valid was decided while the integrators were
       in reset, worth up to 0.0078 of the mean.
     - costs margin
     - READY rises with the first bit decided after rst falls, and the bit
       decided in reset is replaced by 0, so the first cycle starts from the
       same DAC state on the transistors and in the model.
     - logic (logic_bench, benches/logic_tb.sv around the model); whole
   * - 23
     - d_cosim printed "time reversal" at ss_cold when ngspice rejected a
       step, which voids the run.
     - blocks main_corners
     - The whole deck runs the Yosys netlist as XSPICE event models
       (ricochet/eventnet.py) with the kit's typical delays; they back up
       with a rejected step.
     - whole at every corner (main_corners)
   * - 24
     - ota1's unchopped offset reached -4.0 mV over eight samples, against
       1 mV (3 sigma).
     - blocks full scale
     - Wide, separately drawn degeneration and sink resistors, a larger
       pair (doc/notes/ota1_offset.md).
     - offset, 8 samples at tt: sample sigma 279 uV after the ota1 changes
       for dynamic range (schematic)
   * - 25
     - The whole deck took 29 to 32 minutes of one thread a corner.
     - blocks CI
     - XSPICE logic and slimmer drivers. No tolerance was relaxed. The drawn
       core has wide fingers, so its extraction holds 49 transistors, not
       140. The power-down deck holds EN low only, a short deck checks the
       power return at transistor level, tc runs 16 select settings, and
       dacstep caps its step at 0.2 ns (doc/notes/signoff_runtime.md).
     - whole on the extracted core: 11.5 to 14.2 minutes a corner in
       earlier runs, 14.4 to 18.5 minutes on a slower day with a 20 ns step
       cap (doc/notes/whole_runtime.md); all of signoff run 166 and
       185 minutes of one thread with the model bench in two clean-clone CI
       runs, so the 180-minute budget is listed in signoff/pending (README)
   * - 26
     - tc divided by the fitted line's value at 25 C and took the
       capacitors from a nominal formula.
     - costs margin
     - tc simulates 25 C and reads the capacitors from the simulator.
     - tc and its mismatch rows
   * - 27
     - fvf_stab took T = Z0/Z - 1 with X held in AC, which is not the loop
       with M2's gain removed, and it did not check the reset state.
     - costs margin
     - A Middlebrook probe at M2's gate, with the cdac load converting and
       in reset.
     - fvf_stab (follower_loop)
   * - 28
     - dac_step was worse with res and cap high than low.
     - costs margin
     - The follower is checked at ff_hot with res and cap high.
     - crossings table (doc/crossings.md): 39.4 and 57.7 uV on the
       extracted core, with a 3 ns source-pair gap
   * - 29
     - ota1's PMOS cascode-gate sink and CMFB tails were below saturation
       at every corner.
     - costs margin
     - Every bias device saturated with margin (doc/notes/ota1_saturation.md).
     - ota1_stab prints the smallest margin: at least 100 mV at the lock's
       corners, 62 mV at the crossings
   * - 30
     - W0p68 emitters narrow the TC range, and every CTAT code of the first
       cut raised the TC.
     - blocks tc_low
     - The CTAT term takes the PTAT term's sign at every code, with 400 fF
       of coarse capacitance and fifteen equal taps.
     - tc at tt on the extracted core: 0.3487 to 0.4343 %/C, gap 7.58 ppm/C;
       8 samples: lowest 0.3599, highest 0.4255 %/C
   * - 31
     - A 30 MHz crossover leaves 29 to 90 uV of a 26 mV spike at 40 ns,
       and the dacb edge comes after the dac edge.
     - blocks dac_step
     - dacstep times the 40 ns from the first edge. The aim of 40 MHz with
       60 degrees at ss 125 C is missed (31.6 MHz, 56.1 degrees).
     - dacstep; fvf_stab
   * - 32
     - The always-on drivers drew 3.72 uA at ff_hot against 1 uA.
     - blocks pd_current
     - As for finding 20.
     - ipd at every corner
   * - 33
     - A 40 MHz crossover needs 40 to 54 uA a cell.
     - costs margin
     - refcore draws 146.5 uA at tt.
     - refcore_current on the drawn core (signoff/refcore.toml)
   * - 34
     - 0.05 s of one thread per transistor and microsecond gives 22 minutes
       a corner even without the trim selects and kit cells.
     - blocks the CI aim
     - The selects are NMOS only in refsel, the logic runs as event models.
     - whole CPU times in the README
   * - 35
     - rst falls at the 227th gated clock edge and the first valid bit is
       registered at the 231st, so READY comes 11.23 to 11.28 us after EN.
     - cosmetic
     - READY is stated as 11.23 to 11.29 us.
     - whole (wake_sequence)
   * - 36
     - At -35 mV, ss_cold and the highest-TC code the 256-cycle windows read
       a steady 2 to 3 % gain shortfall.
     - costs margin
     - Those windows started on consecutive strobes and were one
       observation. On the current design the sinc3-weighted gain reads
       0.9845 and the replay puts the loop gain 1.74 % below the model's,
       while 256 disjoint model windows read 0.9987 to 0.9998: the shortfall
       is real and is the gain error of 55 (doc/notes/gain_shortfall.md).
     - make shortfall (whole deck at ss_cold with -35 mV and the highest-TC
       code, its replay and disjoint model windows), extracted
       core; make fullscale, where +50 mV reads 3.2 % and -50 mV 1.6 % short
       (doc/notes/fullscale.md)
   * - 37
     - ricochet/whole.py mixed two bursts when EN fell inside the window.
     - costs honesty of the main rows
     - The window must lie inside one READY-high interval, or the
       measurement fails.
     - tests/test_whole.py (READY falling inside and after the window)
   * - 38
     - The reference did not track copper: the best code deviated from a
       copper shunt's linear TC by 1.9 % after a gain trim at 25 C, because
       the 1x W0p68 unit ran in high injection at 28 uA.
     - blocks the product's purpose
     - Each side is 9 or 72 W0p68 units at 11 uA a side (1.25 uA a 1x
       unit), the window is kept by a 0.1 V base lift on T0 rather than a
       wide M1, and the CTAT term is subtracted (doc/notes/refcore-dvbe.md).
       The dVBE ratio itself still spreads by 1.5 to 2.1 % over temperature
       (dvbe_ratio in signoff/pending), but its bend cancels at the best code.
     - tc at every corner and sample (copper_tracking,
       copper_tracking_mismatch)
   * - 39
     - The TC of a fixed code moved by up to 170 ppm/C with the resistor
       corner and 197 ppm/C over the mismatch samples, so no batch code held.
     - blocks the product's purpose
     - As 38 and 41. The batch code (67) is chosen from the tt run and held
       in benches/tc.py. Under mismatch the best code still moves from 53 to
       87, mostly with the followers' V_GS mismatch.
     - tc at every corner and sample (copper_batch, copper_batch_mismatch,
       stretch rows)
   * - 40
     - dac_step missed for lack of follower current at the slow corner.
     - blocks dac_step
     - The follower sources carry 26 uA at tt. Five attempts on the
       rebuilt stage are recorded. The base lift is 1.1 kohm, so that T0,
       on which every sampled node rides, settles inside 40 ns. The divider
       and its dummy load carry their current into T0, which spares the
       lift's own source, and refcore draws 218.3 uA at tt against the
       plan's 220 uA (doc/notes/refcore-dacstep.md).
     - dacstep at the lock corners at -40 and 125 C, drawn core
   * - 41
     - The followers were not matched: their V_GS differed by 2.5 to 5.1 mV,
       because the divider loaded VBEH alone and the cells differed by design.
     - costs margin on every TC row
     - Identical cells and a dummy load on VBEL; the array has a ring of 40
       dummy units and a guard ring; M1 and M3 of both cells sit mirrored in
       one deep n-well island. The V_GS difference is 1.0 to 2.3 mV, set by
       M1's drain-source voltage, which differs by VBEH - VBEL; a cascode met
       the row but spoiled the DAC step (doc/notes/refcore-followers.md).
       Listed in signoff/pending.
     - refop (follower_vgs), every corner at -40, 27 and 125 C
   * - 42
     - The comparator decided against its input for 3 to 14 mV of either
       sign at ff_hot, with every node of the StrongARM precharged before
       the strobe.
     - blocks the modulator's function at ff_hot
     - Not a fault of the circuit. With the default trtol of 7 one time step
       spans the latch's regeneration and solves nearly static equations,
       whose gain is inverted. Both comparator ramps set trtol to 1, and
       the cell is unchanged. A cut of the whole deck at ff_hot, with its
       own settings, made no decision against x2 beyond 1 mV
       (doc/notes/comparator-inversion.md).
     - cmp (inverted_mv) at the lock corners and the crossed corners,
       schematic
   * - 44
     - model_match compares two 256-cycle means, whose step is 0.0078
       against a bound of 0.01, so it cannot see a 5 % gain error or a 1 mV
       offset in the model.
     - costs honesty of the model's rows
     - The whole bench replays the deck's own DOUT through the noise-free
       model with its loop open and fits the model's input weight, DAC
       weight and ota1 offset to the transistors' x1 at the end of phi1 on
       every cycle (doc/notes/model.md). The transistors' loop gain is
       0.95 to 1.53 % below the model's over the four corners, and their
       chopped offset is -106 to -153 uV at V_S, both listed in
       signoff/pending.
     - whole (model_gain_pct, model_offset_uv) at every corner; tests/test_replay.py
   * - 45
     - The gain shortfall at -35 mV was read from ten windows that shared at
       least 247 bits, so it was not shown.
     - cosmetic
     - Settled by the weighted gain, the replay and 256 disjoint model
       windows, as in 36: the shortfall is the gain error of 55.
     - make shortfall (recorded); doc/notes/gain_shortfall.md
   * - 48
     - W3p40 units give no ideal dVBE, because their knee current is half
       that of W0p68 per um2.
     - blocks the tracking aim
     - W0p68 units only, as in 38.
     - tc (copper_tracking); doc/notes/refcore-dvbe.md
   * - 49
     - With the CTAT term on VBEH, a lambda of 0.01 already gave 0.361 %/C,
       so tc_low failed; the CTAT level's spread moved the TC of a fixed code.
     - blocks tc_low
     - The CTAT plates return to tap 1, not VSS, so the lowest codes reach a
       small negative lambda and the range runs from 0.339 to 0.443 %/C at tt
       (doc/notes/refcore-trim.md). The lift cancels in V_REF.
     - tc (tc_low, tc_high, tc_gap and their mismatch rows, copper_tracking)
   * - 50
     - The plan described the logic in the whole bench as d_cosim, and the
       whole deck ran in three benches.
     - blocks the CPU budget if followed
     - The whole deck runs once a corner, in the whole bench, which also fits
       the model and prints mean_gap; the model bench runs no whole deck.
     - whole (model_match); the README's recorded run times
   * - 53
     - CI's time had no margin: up to 345 minutes of user time on a loaded
       machine.
     - blocks CI on two cores
     - As 50, so the model's planted fault reruns only the model bench.
     - the README's recorded run times
   * - 55
     - The transistor loop's gain is short by 1 to 2 %, which no 256-cycle
       mean and no comparison of means with the model can see.
     - blocks the product's accuracy
     - The whole bench prints weighted_gain, the sinc3-weighted mean of its
       256 cycles over V_S/V_REF, which reads an ideal second-order loop
       within 0.1 %. It reads 0.9820 to 0.9907 over the four corners against
       the model's 0.9990 to 0.9995, and the replay of 44 puts the loop gain
       0.95 to 1.53 % below the model's. The cause,
       ota1's compressing Gm on the DAC's swing, is not fixed yet, so the
       row is listed in signoff/pending.
     - whole (weighted_gain) at every corner; tests/test_whole.py
   * - 56
     - With ota1's 2.8 pF gate on each summing node, VBEH was 33 uV off
       40 ns after a DAC edge at ss 125 C.
     - blocks dac_step
     - Emitter capacitors returned to T0 hold the followers' gates; their
       size is set by row 58 (doc/notes/refcore-dacstep.md).
     - dacstep, drawn core
   * - 57
     - At code 0 with V_S = +50 mV, VCTP was 25 uV off 40 ns after a DAC
       edge at ss 125 C.
     - blocks dac_step
     - 26 uA follower sources, a 12 kohm divider and 4 um coarse selects
       (doc/notes/refcore-dacstep.md).
     - dacstep at codes 0, 68 and 127
   * - 58
     - At code 127 with V_S = +50 mV, after a train of DAC steps, VBEL was
       20.3 uV off 40 ns after the edge at ss 125 C.
     - blocks dac_step
     - 3.6 pF emitter capacitors let the emitters recover within 40 ns
       (doc/notes/refcore-dacstep.md).
     - dacstep on a train at codes 0, 68 and 127
