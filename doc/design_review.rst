Design review
=============

The plan was reviewed before design work, and a second reading of the plan added three cases
(S1 to S3 below). Each finding has a test or run in this project. Figures quoted here come from
the schematic unless a row says otherwise; the runs that produced them are named in the
datasheet.

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 30 28

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - R1
     - Table 1 gains (Cf1 = 12 Cu) drive int1 out of its swing at ss_cold, and the mean code
       settles 7 %FS low at dcin 0.5.
     - serious
     - The OTA swings are measured at ss_cold (ota_swing) and model/fit_gains.py fits integer
       units to them: Cf1 = 28 Cu, Cs2 = 14 Cu, Cf2 = 14 Cu, LSB = vdd/14.
     - dc prints y1_peak_v and y2_peak_v; rows dc_error and function_tt; doc/loop_fit.md
   * - R2
     - A differential-difference preamp at comparators 1 and 7 works in weak inversion and its
       threshold is set by tail mismatch.
     - serious
     - Charge-domain threshold subtraction on the comparator's input capacitors; the preamp
       decides near balance at its own common mode.
     - rows thr1 to thr7, 30 samples at every corner
   * - R3
     - At ss_cold a transmission gate at mid-rail is 47.6 kOhm and an NMOS pair at vdd/2 has no
       tail headroom.
     - serious
     - OTA input common mode vcmi = vdd/4 from the ladder, PMOS input pair, NMOS summing-node
       switches.
     - int1_ac and int1_step at ss_cold; switches bench in the crossing runs
   * - R4
     - Input sampling at mid-rail through a small transmission gate has a 67 ns time constant.
     - serious
     - 14/28 um input transmission gates; DAC bottom plates switch at the rails and one gate
       shorts each pair.
     - switches bench (input_settle_ns, 14 bits) in the crossing runs; dc_error and sndr at
       ss_cold
   * - R5
     - int1 settles too slowly at 60 degrees and 10.75 MHz.
     - serious
     - OTA1 designed for a 30 MHz loop crossover into the real load; the worse network keeps
       90 to 95 degrees over the three corners, above the 70 degree design target.
     - row int1_settle at every corner (80 ns at ss_cold); crossing runs at ss, 85 C, 1.08 V
   * - R6
     - The stability benches used only the ph2 network; the ph1 hold network is faster.
     - moderate
     - int1_ac and int2_ac run both networks, differential and common mode, and print the worse.
     - rows ota1_pm, ota1_cm_pm, ota2_pm, ota2_cm_pm
   * - R7
     - Counting cycles from an asynchronous en releases the integrators before the bias settles.
     - moderate
     - Two-flop synchroniser, release on the next edge, valid two edges later; the dc bench raises
       en at a different clock phase for each input.
     - rows wake and wake_stretch; dc (en_phase)
   * - R8
     - A 60 mV LSB makes a 5 mV offset 0.28 LSB at 1.08 V.
     - moderate
     - LSB = vdd/14 (85.7 mV at 1.2 V); threshold sigma budget 5 mV with the ladder.
     - rows thr1 to thr7 at ss_cold
   * - R9
     - The CPU budget of the plan overran 180 minutes.
     - moderate
     - Device cap and an itemised CPU budget; faults aimed at short benches.
     - doc/cpu.md records device counts and the CPU time of every bench
   * - R10
     - kT/C is nearer 12 kT/Cs1 than 10 kT/Cs1.
     - noted
     - The model uses 12 kT/Cs1 at the corner's temperature.
     - row sndr (model)
   * - R11
     - Nothing resets ctrl in power-down, and en rising with clk high makes an early edge.
     - serious
     - Every ctrl flop is cleared while en is low; clkgen retimes en on a falling clk edge.
     - rows logic_bench and logic_reset; pd_current from a supply ramp; wake at every corner
   * - R12
     - int2's hold loop is 12 times faster than its ph2 loop and leaves 48 degrees.
     - serious
     - The second pole is placed against the hold crossover; the worse network leaves 63.7
       degrees at ss_cold. The 1 pF dummy load on y2 in ph1 is not fitted.
     - rows ota2_pm and ota2_cm_pm from both networks
   * - R13
     - A reset switch across Cf1 leaves the summing nodes at VCM after release.
     - moderate
     - int_rst ties the summing nodes to vcmi and the outputs to VCM, so Cf holds VCM - vcmi.
     - dc at ss_cold (code error and valid time)
   * - R14
     - The 700-device cap is below the bare minimum of the blocks.
     - moderate
     - Cap of 850 devices counted block by block; 10 CPU minutes for one dc run at ss_cold.
     - doc/cpu.md
   * - S1
     - OTA1's gain falling from mid-swing to the peak makes a third harmonic that a
       constant-gain model and a single gain figure both miss, and a tone above 7.3 kHz hides.
     - serious
     - The model's test tone is 2.62 kHz, so the third harmonic stays in band. The static
       input-voltage curves of both OTAs, swept on their integrating feedback at each corner
       and draw, are in the loop model (doc/model.md, terms ota1_curve and ota2_curve).
     - row sndr; the model bench's curves deck; tests/test_loop_terms.py
   * - S2
     - A stuck rotation pointer, or one that adds the code being decided, leaves every row
       passing while DAC1 loses its shaping.
     - serious
     - ptr adds the code registered in the preceding ph2. The dc bench compares DAC1's seven
       inputs in every ph2 with the reference rotation.
     - row dwa (dc.dwa_errors, this project's own); logic bench
   * - S3
     - Gain, margin and settling could pass on the schematic while the extracted OTA misses them.
     - serious
     - Once the OTA is drawn, int1_ac and int1_step run on its extracted netlist at all three
       corners and the first integrator's rows are judged there.
     - the OTA is drawn (layout/ota.tcl, signoff/ota.toml); int1_ac, int2_ac, int1_step and
       the whole-circuit benches simulate its extracted netlist

Review of the first landed circuit
==================================

The whole modulator as it first landed was reviewed against its netlists, benches and scripts,
with its short benches re-run at the corners and the crossings of the ranges. Its findings D1 to
D11 have the same standing as R1 to R14. A row marked open is listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 30 28

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - D1
     - OTA1's 50 dB range falls to +-0.181 V differential at ss, 85 C, 1.08 V, against the
       +-0.470 V at ss_cold that the gain fit used.
     - serious
     - 4 um folding sinks, a replica-biased NMOS cascode that tracks the sinks, the output
       common mode re-centred on VCM, and the gain fit redone at the worst of the corners and
       crossings: Cf1 = 36 Cu, Cs2 = 18 Cu (doc/failures/ota-output-range-hot.md,
       doc/loop_fit.md). Worst range now +-0.379 V, y1 peak 0.270 V in a +-0.279 V window.
     - rows ota1_swing, ota1_swing_low and ota1_swing_high (and the same three for OTA2) hold
       the 50 dB range against the integrator's peak at each supply end, at every corner and
       both temperatures, on the extracted OTA; rows ota1_gain and the ota1_*_crossings rows
   * - D2
     - The sndr figures come from a model without finite gain, settling or OTA noise, and
       model_match compares against an ideal loop.
     - serious
     - The loop model holds each OTA's swept static curve, int1's settled fraction by step
       size, DAC1 and DAC2 unit charges, thresholds, ph1 kT/C and OTA noise from .noise, every
       parameter from block decks at the same corner and draw (doc/model.md). With it the sndr
       row missed at tt and ff_hot (77.64 dB), with OTA1 flicker the largest term; the input pair
       and output sources were enlarged, which gives 78.85 dB at ff_hot in the worst draw
       (doc/failures/model-sndr-ota-noise.md). model_match compares with the same model.
     - sndr (model bench, 10 draws at each corner), model_match (dc bench, nine runs)
   * - D3
     - Power-down is 1.46 uA at ff_hot; the recorded cause (leakage whatever the length) was
       wrong.
     - serious
     - At ff_hot an off lv NMOS leaks most near 0.5 um and least at minimum length. The NMOS that
       hold vdd in power-down are now short and stacked or opened by a short series switch, the
       PMOS that hold it are 0.18 um long, and the logic's core sits on a ground that en opens
       (doc/power_down.md, doc/failures/pd-leakage.md). 0.520 uA, logic 0.083 uA (pd bench,
       schematic with the extracted OTA, 0c27904).
     - row pd_current at ff_hot; the pd_blocks bench splits the current by block
   * - D4
     - The whole-circuit run stops with 'timestep too small' at ff, -40 C, 1.32 V, dcin -0.3 FS,
       and at tt with a 45/55 clock of 2 ns edges through 1 kOhm.
     - serious
     - Newton diverged on the one 0.8 ns step that spanned a clock edge and overflowed in the
       PSP model, which has no voltage limiting. The dc bench now draws each ramp that it drives in
       straight pieces (doc/failures/dc-clock-breakpoint.md). Both cases then finished, on the
       schematic OTA (0.068 and 0.019 %FS) and on the extracted OTA (0.068 and 0.0073 %FS,
       make crossings on 0c27904). The power and pd decks draw their edges the same way
       (doc/failures/power-bench-stop.md).
     - dc_ff_cold_high and dc_tt_slow_clock in make crossings (doc/crossings.md); rows power and
       pd_current
   * - D5
     - make test stopped on a fresh machine with no pytest.
     - moderate
     - requirements.txt, installed by make before the benches and tests.
     - .ci/run in a clean clone with an empty HOME
   * - D6
     - int1_step used the 6/7 FS step.
     - moderate
     - DAC code 3 against the full-scale input, the 8/7 FS step.
     - row int1_settle and int1_settle_crossings
   * - D7
     - The 14-bit, 100 ns switch rule was checked on int1's input switches only.
     - moderate
     - benches/switches.sp runs both integrators, a third OTA's CMFB and the DAC units under
       the real phases, and benches/switch_settle.py measures the voltage across each closed
       switch. The DAC pair gates (2/4 um) and int1's bottom-plate short (20/40 um) were
       widened. int2's short missed through its reset summing switches, which carry the charge
       while the integrator is reset, and the CMFB precharge to vcm through a mid-rail gate with
       little drive at ss_cold: both widened in the third recorded attempt, slowest group
       70.66 ns at ss_cold. The crossings then found the DAC plates held 1 uV outside 14 bits at
       ff, 85 C, 1.08 V by the leakage of the off pair short, and the plate NMOS went to 1 um
       (57.85 ns there, doc/failures/switch-settle.md).
     - rows switch_settle and switch_settle_crossings at every corner
   * - D8
     - No dc run raises en just after a falling clk edge.
     - minor
     - At dcin 0.5 en rises 1 ns after a falling clk edge ends, the latest phase.
     - wake, wake_stretch
   * - D9
     - The quantizer bench could not show a memory of the previous y2.
     - minor
     - The bench runs the search again with the previous cycle's input 2 LSB above and below
       each trip point and prints the largest move (0.002 LSB at tt, schematic).
     - row threshold_memory (project row, max 0.05 LSB)
   * - D10
     - One dc run costs 1107 to 1218 CPU s; ngspice forces trtol to 1 with d_cosim.
     - moderate
     - set xtrtol=3 in the dc run, which also prints its time points and Newton iterations.
       One run took 1215 to 1241 CPU s on the schematic OTA, still over its budget. After a
       rejected step the logic in d_cosim can then stand up to 3.9 ps ahead of the analog time;
       the dc run accepts up to 10 ps and prints the count
       (doc/failures/dc-cosim-time-reversal.md).
     - doc/cpu.md (cpu_budget in signoff/pending)
   * - D11
     - README's figures did not name their run, and its table lacked rows.
     - minor
     - README names the run of each figure and lists every row.
     - README against the last signoff run

Review of the full loop model and the drawn OTA
===============================================

The full loop model and the drawn OTA were reviewed against their code, decks and runs. E6, E7,
E8 and E14 change the OTA's drawing, which is redrawn together with the comparator and the DAC;
until then they are open and listed in signoff/pending as ota_drawing_repairs.

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 30 28

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - E1
     - int1's ph1 kT/C and OTA1's ph2 noise were drawn from the same random sequence, so they
       added in amplitude and every sndr figure read about 2.2 dB low.
     - serious
     - Every noise sequence comes from its own child of one numpy SeedSequence.
     - tests/test_loop_noise.py (streams correlate by less than 0.02 on flat spectra, the
       terms alone add within 0.5 dB to all of them on); sndr at every corner
   * - E2
     - The stretch analysis and its three attempts were judged on the model of E1.
     - serious
     - The attempts were rerun on the repaired model and the stretch analysis rewritten from
       them (doc/model.md, Stretch row; doc/failures/model-sndr-stretch.md).
     - sndr_stretch at every corner, each attempt recorded
   * - E3
     - int2's ph1 switch noise was counted both in the ph1 noise deck and in ktc2.
     - minor
     - int2's Cs2 kT/C is taken from the ph1 spectrum alone.
     - model term table in doc/model.md; tests/test_loop_noise.py
   * - E4
     - The .noise spectra stopped at 10 GHz with about 4 % of the variance above.
     - minor
     - The noise decks sweep to 100 GHz and add the tail above as a power law. A tail over
       3 % of the variance, or one falling slower than f^-1.2, stops the model bench.
     - model bench noise deck; tests/test_loop_noise.py
   * - E5
     - int1_step released reset while the output common mode was still 0.08 V above its
       settled value, which made the extracted step look faster than the schematic.
     - moderate
     - Reset is released at the fourth ph1 and twenty balanced cycles run before the step. The
       deck fails if the output common mode moved by more than 0.1 mV over a cycle before the
       input moves, which leaves it well within 1 mV of its settled value, and prints the move
       that the input and the step themselves make apart (up to 1 mV; a check of 1 mV over the
       step's ph2 mistook that move for settling). The settled common mode sits above vcm by the CMFB
       offset of E17, so the criterion is its settled value, not vcm.
     - int1_settle, cm_unsettled_mv and cm_step_mv at every corner and crossing, schematic and
       extracted (datasheet)
   * - E6
     - The OTA's drawing is not mirror-symmetric (outp 115.7 fF against outn 105.0 fF).
     - moderate
     - Open: redrawn with the comparator and the DAC.
     - signoff/pending (ota_drawing_repairs)
   * - E7
     - Only the input pair has dummies.
     - moderate
     - Open: redrawn with the comparator and the DAC.
     - signoff/pending (ota_drawing_repairs)
   * - E8
     - foldp and foldn run about 200 um between the input row and the sinks.
     - minor
     - Open: redrawn with the comparator and the DAC.
     - signoff/pending (ota_drawing_repairs)
   * - E9
     - Plain 1/0.5 um inverters drove 76 um of NMOS gate on rst and 112 um of PMOS gate on
       rstb, and the comment on int_rst said it gated the switches.
     - minor
     - The reset drivers are sized for that load and the comment says that int_rst drives
       only the first inverter (top/ctrl_cosim.spice).
     - rst and rstb edges in the dc run
   * - E10
     - Three mutants of the threshold term passed every test.
     - minor
     - A known-answer test for each term of the model, with its sign, size and order.
     - tests/test_loop_terms.py, tests/test_loop_noise.py
   * - E11
     - Figures in README and the datasheet came from different runs.
     - minor
     - Every figure comes from one CI run on the final commit, named in the Runs table.
     - README and datasheet against that run
   * - E12
     - The incremental multiplexed mode was not in signoff/pending, and S1 was still open.
     - minor
     - incremental_mode and decimation_filter are listed under keys with no colon; S1 is
       closed above.
     - signoff/pending as CI prints it
   * - E13
     - The flow bench took setup slack at the slow corner and hold slack at the fast corner
       only.
     - minor
     - Setup and hold slack are each the worse of the slow and fast corners.
     - setup_slack, hold_slack; tests/test_logic_flow.py
   * - E14
     - The planted layout fault adds a mechanism rather than a slip.
     - minor
     - Open: replaced when the OTA is redrawn.
     - signoff/pending (ota_drawing_repairs)
   * - E15
     - int1's summing-node common mode climbed from vcmi to about 0.6 V, because DAC1's code
       and pointer reached its drivers before ph2d had turned them off.
     - serious
     - lat and clk_logic rise behind ph2d through a guard and a delay stage. The common mode
       that remained (int2's summing nodes 52.6 mV from vcmi at ss_cold) came from the DAC
       pairs floating in ph1, so each pair is now held at vcm through ph1, with the ph1d
       buffers a third wider for the extra gate (doc/failures/dc-summing-common-mode.md).
     - code_after_ph2d and its crossings row in the clkgen bench; summing_cm1, summing_cm2 and
       their drift rows in every dc run; the two 420-cycle dc runs of make crossings
   * - E16
     - vcm had not settled at release with en high from the supply ramp.
     - minor
     - The datasheet states the clock cycles that the SC common-mode feedback needs before
       release.
     - dc run at tt (vcm settling figures)
   * - E17
     - The OTA output common modes sit above vcm, and a 0.95 FS input drives y1 past OTA1's
       50 dB range.
     - minor
     - The datasheet gives both output common modes against vcm and the largest DC input
       that keeps y1 in range; doc/loop_fit.md has the ranges of today's OTA.
     - datasheet; make fit
   * - E18
     - The sample logs and netlists that the tests read were written inline.
     - minor
     - They are files in tests/cases/.
     - pytest
   * - E19
     - Whole circuit at ss_cold, en high through a 10 us supply ramp: int_rst never rose, and
       valid rose before the ramp ended.
     - minor
     - Datasheet: en held low until vdd is in range (no power-on reset).
     - none in CI; datasheet
