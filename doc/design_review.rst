.. ==============================================================================
.. design_review.rst : review findings and the runs that cover them
.. ==============================================================================

=============
Design review
=============

1. Findings
===========

The architecture was reviewed before design work by readers who had no part in it.
They worked concrete cases through it and reported only faults they could
show. A second reading of the architecture and the specification added cases S1 and
S2, and a reading of the first cut's netlists, benches and logs added C1 to C9. A reading of the drawn array and the model added D1 to D9, a reading of the slow-corner timing E1 to E8, and B1 answers a note that signoff printed in a clean-clone CI run. Each line below gives the failing case, its severity, the fix now in the
design, and the test or run that covers it. Severity is serious where a row of
the specification or the customer's purpose is lost, minor otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Window boundaries taken straight from counter flip-flops differ by
       the flops' 25 ps rise and fall difference and by routing skew, which
       gives two paths different windows and costs 3 dB or more.
     - serious
     - Sixteen identical retiming flip-flops on the phase generator's own
       clock. Every boundary is a falling and a rising retimed edge at the
       same clock edge.
     - phase_generator bench, with counter bits of 25 ps rise and fall
       difference and a different skew per bit (window widths, boundary
       spread).
   * - R2
     - A late decision fed back the decision of 25 ns earlier, because the
       SR latch drove the steering.
     - serious
     - Steering from the StrongARM's regenerated outputs, which are low
       until the decision. Comparator sized for 1.0 ns at 1 mV at ss_cold.
     - array_decision bench (delay at 1 mV and 0.1 mV, clock edge to TG
       gate as the project row clock_to_tg).
   * - R3
     - With reset held, the reset state of the counter kept path 7's window
       and two comparator clocks high, so both integrators railed.
     - serious
     - Enable output of the sequencer, low during reset and one counter
       cycle after. The phase generator gates its flip-flops' inputs with it.
     - modulator bench from a supply ramp with reset held (startup_time).
       phase_generator bench with enable low (disabled_high_count).
   * - R4
     - Forward dummy TGs at 0.60 V do not track the feedback TGs at 0.35 V
       and 0.85 V at ss_cold, so the loop gain moves by 5 to 15 %.
     - serious
     - Every TG at most 1 % of its series resistor at ss_cold. The model
       will take each integrator's gain from its own DC bench.
     - integrator1_dc and integrator2_dc benches (gain ratio, TG share of
       the resistor), project rows at every corner.
   * - R5
     - The drawn array would never reach a bench while only its leaf cells
       were listed.
     - serious
     - kpath_array is a listed cell from the first cut, its schematic
       concatenated by make.
     - Listing in signoff/kpath.toml. Extracted runs wait for the layout
       (pending).
   * - R6
     - The CI budget did not add up to the architecture's own figures.
     - serious
     - Modulator bench of 0.46 µs with a 70-bit sinc3 window, three
       mismatch samples, faults aimed at short benches.
     - Modulator bench timed at ss_cold (README). CI CPU time printed by
       .ci/run. Both are still over budget and listed as pending.
   * - R7
     - The noise budget overstated its margin (jitter, worst seeded draw).
     - serious
     - Budget restated. Boundary sigma held to 2 ps. Rg was meant to add
       4 dB, but is dropped for S1, so the budget is about 63 dB.
     - model and model_mismatch rows (pending until the model exists).
   * - R8
     - A per-path pulse-width model adds gain the shared DAC node does not
       have.
     - minor
     - One DAC node per integrator in the model, charge integrated from the
       exact boundary times.
     - model_agreement (pending until the model exists).
   * - R9
     - The density window could open while the loop was still leaving its
       rails.
     - minor
     - The window (sinc3 of three 24-bit boxcars) opens with the first
       decision after the measured start-up and after the last run of more
       than 16 equal bits, and the bench fails if it does not fit. The loop model reads
       DC as well from its start out of reset as 256 slots later
       (doc/loop_design.rst section 5). Both integrators are held
       reset while the enable is low, so they leave no rail.
     - tests/test_density.py (saturated start, window that does not fit).
   * - R10
     - The plain Johnson counter had 240 illegal states in closed cycles.
     - minor
     - Self-correcting counter that reloads its reset state from any
       illegal state.
     - tests/sequencer (forced illegal states, recovery within one cycle).
   * - S1
     - The resonator resistor Rg gives a finite DC loop gain, so DC inputs
       near zero leave the +1, −1 limit cycle in place. The ideal loop gives
       a density of exactly zero up to 0.06 % of full scale, the dead zone
       the converter is meant to remove. No density row would see it.
     - serious
     - Rg removed. Quantisation SNR drops from about 70 to 66 dB.
     - scripts/loop_design.py --dead-zone and tests/test_loop_design.py.
       A slow ramp through zero in the model's runs is pending.
   * - S2
     - The sequencer launched q on the same CLK edge that the retiming
       flip-flops capture, so a clock buffer slower than the routed q lines
       breaks hold and shifts some phases by a cycle.
     - serious
     - The sequencer launches on the falling CLK edge, which leaves half a
       period of setup and hold. The flow must constrain q and en with the
       capture window that retime_window measures.
     - retime_window bench (setup and hold at the phase generator's clock
       pin). Flow constraints pending with sequencer_flow.
   * - C1
     - The modulator bench took 31 CPU-minutes at ss_cold and the whole CI
       run 299 CPU-minutes, because every XSPICE device makes ngspice lower
       trtol to 1 for the whole circuit and the run began with a 100 ns ramp.
     - serious
     - ``set xtrtol=7`` and KLU in the modulator deck, a 10 ns supply edge,
       400 ns runs and a 100 ps step limit. The extracted array's 1,600
       fingers merged into 552 devices of m copies (scripts/merge_fingers.py,
       exact to 0.03 % on the decision delay), which took the bench from
       25.4 to 16.4 CPU-minutes at ss_cold. Device evaluation is 92 % of
       what is left. Then the trapezoidal method (densities within 0.275 %FS
       of Gear at tt, 27 % less CPU time), 320 ns runs with an eight-slot
       guard (doc/loop_design.rst section 5), and KLU on the integrator,
       array and phase generator decks. The window now opens at the start-up
       figure with no guard, and the run ends at 290 ns.
     - Modulator CPU time at ss_cold and the clean-clone CI time in the
       README: 12.5 to 13.2 CPU-minutes at ss_cold and 72.1 minutes,
       435.9 CPU-minutes, in the clean-clone CI run of b639bb9. Both still
       miss their budgets (signoff/pending).
   * - C2
     - The integrator loop benches loaded the second integrator with a
       220 fF capacitor and 100 Ω resistors in place of the array.
     - serious
     - benches/loop_load.spice: the array itself (the extraction), three
       comparator clocks high, path 0's gates on, references at VCM.
     - integrator1_loop and integrator2_loop at every corner.
   * - C3
     - The phase generator bench drove equal 70 fF stand-ins.
     - minor
     - The array as its load.
     - phase_generator and window_mismatch benches.
   * - C4
     - The start-up figure ended before the enable, after a 100 ns ramp
       that the common-mode loops followed.
     - minor
     - A 10 ns supply edge with the reset held. The figure ends no earlier
       than the first full comparator clock after the enable, and the
       density window opens 32 slots later (eight after the guard study of
       doc/loop_design.rst section 5, and none since).
     - startup_time at every corner with mismatch, doc/modulator_startup.png.
   * - C5
     - The power row counted VDD alone.
     - minor
     - The modulator bench prints the power of VREFP, VREFN, VCM and IBIAS
       and their total beside the row.
     - modulator at tt.
   * - C6
     - No bench ran the phase generator with mismatch. Its minimum devices
       were estimated at 3 to 5 ps σ of window width against 2 ps.
     - serious
     - One shared clock spine, a window flip-flop that sets both edges of
       each window, and wide edge-setting devices split into single-finger
       instances.
     - window_width_mismatch and window_boundary_mismatch (three samples,
       every corner), make mismatch (doc/corners.rst).
   * - C7
     - The integrator reset gates were tens of kΩ at ss_cold, so the first
       integrator sat near 1.8 units with its common mode 60 mV low.
     - minor
     - First integrator's gates 24 µm and 8 µm (at most 5.9 kΩ at
       ss_cold). The second integrator keeps its small gates, whose
       capacitance on the summing node would break its gain ratio row.
     - modulator at ss_cold, xin = ±0.5: first integrator at 0.34 units at
       the enable.
   * - C8
     - The transistor loop burst with runs of eight at +0.5 of full scale,
       and the first integrator spanned 0.78 V against 0.40 V. The step
       across Rz arrives late, delayed by Rz·Cz and the OTA2 loop.
     - serious
     - k0, k1 and k2 fitted to the measured lags (doc/loop_design.rst), with
       R2, C2, Rd2, Rz and Cz resized.
     - scripts/loop_design.py --lags and tests/test_loop_design.py, the
       modulator at ±0.5 and 0.
   * - C9
     - The integrator DC benches found their operating point only by the
       transient fallback, and the DAC nodes were still settling when read.
     - minor
     - Every bench source ramps from zero with the supply, the stimulus
       starts at 300 ns, and the summing-node drift is printed.
     - integrator1_dc and integrator2_dc (summing_drift_uv).
   * - D1
     - The shared lines of the array (VREFP, VREFN, dac1p/n, dac2p/n and
       the supplies) were single 0.6 µm Metal4 spines pinned at the left
       end, so a path's DAC current saw about 64 Ω (path 0) to 281 Ω
       (path 7) in series with Rd1 = 10 kΩ, a DAC1 weight spread of about
       2.2 %. The capacitance-only extraction cannot show it. The model
       at tt with those weights read 52.9 dB and 61.8 dBc at −6 dBFS
       instead of 62.7 dB and 69.8 dBc.
     - serious
     - Every reference and DAC net on a 4 µm TopMetal2 strap, the
       references pinned at the left end and the DAC nets at the right,
       so every path sees the same strap length; the supplies strapped
       the same way. layout/series_resistance.py solves each net's drawn
       metal as a sheet network with the sheet and via resistances of the
       kit's Magic extraction deck and prints every path's DAC1 and DAC2
       loop resistance: 65.26 to 65.31 Ω (was 96.8 to 314.5 Ω) and 68.67
       to 68.72 Ω (was 102.4 to 315.2 Ω). The model takes each path's
       weights from the same measurement (0.999996 to 1.000000).
     - series_resistance bench with the rows dac1_weight_spread (0.00108 %
       of Rd1, at most 0.05 %) and dac2_weight_spread (0.00014 % of Rd2),
       tests/test_series_resistance.py, and the model benches, which print
       the weights (commit of doc/datasheet.rst section 5).
   * - D2
     - The SFDR row misses at ss_cold because of the second integrator:
       with no mismatch the model there reads 61.2 dBc at −6 dBFS. OTA2's
       loop crossover is 220 MHz at ss_cold against 331 MHz at tt, and
       the loop coefficients were fitted to the tt lags.
     - serious
     - Not built yet: OTA2's crossover held at every corner, shown first
       with scripts/loop_design.py over the corners and crossings. Listed
       in signoff/pending (review_d2). Timed at the TG gates (D5), the
       model meets model_sfdr in every sample (72.2 to 73.9 dBc at
       ss_cold), so the 61.2 dBc was read with the old window timing.
     - model_sfdr and model_peak_sndr at every corner, and a project row on
       each OTA's crossover at every corner, with the circuit's repair.
   * - D3
     - The input-referred noise (8.0·10⁻¹⁵ V²/Hz at tt) comes 93 % from
       OTA1's first stage, mostly flicker noise, with a noise gain of
       1 + Rin/Rd1 = 3. The check that six rppd names appear in the noise
       summary could not fail, and the model added white noise of the
       band average only.
     - serious
     - The bench fails when the band average lies below the thermal floor of
       Rin and Rd1 at the run's temperature (1.99·10⁻¹⁵ V²/Hz at tt),
       and the model's noise follows the .noise spectrum as white noise
       plus K/f. OTA1 sized for noise is not built yet (signoff/pending,
       noise_estimate_rise).
     - tests/test_model_run.py (floor, fit, the model's noise sections). The
       model bench at every corner prints the band average, the floor
       and the noise at 10 kHz: 8.01·10⁻¹⁵, 1.99·10⁻¹⁵ and 2.27·10⁻¹³
       V²/Hz at tt (commit 38b88cd).
   * - D4
     - model_mismatch ran the noise deck with the sample's mismatch on
       open-loop OTAs, so out1 sat at A0 times the offset, and at ss_cold
       sample 1 the operating point failed and model_sfdr had no figure.
     - serious
     - The noise deck runs on the nominal header, as the integrator benches do.
     - model_mismatch at ss_cold: both samples give a figure (61.9 and 61.8
       dBc, commit 38b88cd), and model_sfdr at every corner in CI.
   * - D5
     - The model opened each window half a clock after the comparator's
       clock edge, while the TG conducts only after the window has passed
       the steering NAND or NOR and its driver (about 0.2 ns at ss_cold),
       and the decision delay was measured to the TG gate.
     - serious
     - window_mismatch.sp times every path's up, upb, dn and dnb gates,
       window-driven, from that path's clock line, and model_comparator.sp
       times the decision-driven edges of all eight paths and both signs;
       the model takes absolute opening and closing times per path and
       sign and each path's decision time at the TG gate. The windows open
       at the TG gates 1.449 ns (tt) and 1.38 ns (ss_cold) after the clock,
       not 1.5625 ns. The model at ss_cold now misses model_peak_sndr
       (56.1 dB in the clean-clone CI run of 364dd16), because small decisions reach the TG gates after the
       windows open (signoff/pending, model_peak_sndr).
     - model_agreement and the model rows at every corner; doc/datasheet.rst
       section 5 names the timing reference and gives the figures before
       and after.
   * - D6
     - The window widths were timed at the w and wb lines, so the steering
       gates' own mismatch and the dn and dnb chains were never timed.
     - minor
     - The width and boundary figures are taken at the TG gates, both
       decision signs, from each path's clock line (window_mismatch.sp);
       the boundaries are put on the common grid by adding each clock's
       offset from the mean of the eight, since a clock offset moves the
       sampling instant, not the DAC pulse (doc/failures.rst). The
       30-sample results are rerun on them (doc/corners.rst section 9).
     - window_width_mismatch, window_boundary_mismatch and the 30-sample
       results of doc/corners.rst.
   * - D7
     - The clean-clone CI took 510 CPU-minutes and 79 minutes on eight
       cores (500 and 82 on a clean clone of 9f658a4), against the
       specification's 30-minute aim. Device evaluation is 90 % of a
       modulator run.
     - serious
     - Not built yet: halve the CPU without weakening a circuit, row,
       sample count or the window's accuracy. Listed in signoff/pending
       (ci_cpu_budget, modulator_cpu_budget).
     - Total CPU of the clean-clone CI at most 240 CPU-minutes, quoted in
       the README, with the circuit's repair.
   * - D8
     - The regeneration time constant came from the delays at 1 mV and
       0.1 mV after adding path 0's offset, which is known only to the
       62.5 µV step of its search, so τ read 121 to 181 ps in the ss_cold
       samples against 77 ps nominal, and the model at ss_cold sample 2
       read 51.8 dB instead of 58.2 dB.
     - serious
     - τ is the common slope of the log law between 1 and 10 mV on all
       eight paths and both signs, each path's offset kept from the sample
       and added to its own slot. It was fitted over 1, 2, 4 and 10 mV
       until commit ba13f31, and the two-point slope lies within 0.03 %
       (ss_cold), 0.23 % (tt) and 0.05 % (ff_hot) of that fit, against the
       6.5 to 7.8 % by which τ moves at reltol 1e-5.
     - model_mismatch prints τ per sample: 68.7 to 69.3 ps at tt (nominal
       71.2), 140.1 to 141.1 ps at ss_cold (143.4) and 56.1 to 56.8 ps at
       ff_hot (60.0), three samples each on commit c23d1be.
   * - D9
     - signoff notes on integrator1_loop and integrator2_loop that an
       operating point converged only by ngspice's transient fallback: at
       ff_hot gmin and source stepping fail at the second OTA's CMFB load,
       so the ff_hot margins and crossovers rest on a point not shown
       settled (clean-clone CI run of b639bb9). In the clean-clone CI run
       of f238494 the note names integrator1_loop only: at ss_cold its
       log shows every stepping method failing with a singular matrix at
       node x1p, while both ff_hot loops converge by gmin stepping.
     - minor
     - Not built yet: a nodeset on the CMFB nodes or the loop bench's DC
       feedback, or the figures shown read after the point has settled.
       Listed in signoff/pending (review_d9).
     - integrator1_loop and integrator2_loop at every corner without the
       note.
   * - E1
     - The 1 mV decision reaches the TG gates 8 ps after the window opens
       there at ss_cold (dn, τ 140 ps), so every input under about 1 mV
       cuts its own feedback pulse, while clock_to_tg passes against the
       1.5625 ns of the plan.
     - serious
     - Not built yet (signoff/pending, review_e1 and
       kpath:spec:model_peak_sndr).
     - A slack row of at least 5 τ at every corner, and model_peak_sndr at
       ss_cold.
   * - E2
     - A faster decision alone or a later window alone gives no margin,
       and a window moved by a whole phase puts its boundaries on the next
       path's sampling instant.
     - serious
     - Not built yet (signoff/pending, review_e2).
     - The slack row, model_peak_sndr and model_sfdr at every corner, and
       the transistor bit patterns against the loop design.
   * - E3
     - model_agreement took its parameters without the window deck, so its
       model opened every window at half a slot and decided on the ideal
       grid, a model that the SNDR rows never run.
     - serious
     - The model and agreement benches share one set of decks, windows
       included (block_parameters in scripts/model_run.py). The model stops
       with an error when any open\_, close\_ or decide\_ time is missing,
       and the ideal loop asks for its timing with +ideal_timing.
     - tests/test_model_run.py (test_model_refuses_a_run_without_its_timing,
       on the built model), and model_agreement at every corner in the
       clean-clone CI run of 30405c7. At ss_cold it read 0.270 %FS against
       0.247 %FS before (commit d1af820, one bench each).
   * - E4
     - retime_setup allows 0.38 ns while the flow's constraints hard-code
       0.143 ns, so the counter's interface can miss while both rows pass.
     - serious
     - Not built yet (signoff/pending, review_e4).
     - retime_setup and sequencer_setup_slack on one number.
   * - E5
     - The decision decks clock the comparators with ideal pulses while the
       windows are timed on the phase generator's clock lines, and four
       decks load the DAC2 nodes with 91.14 kΩ instead of 70.0 kΩ.
     - minor
     - Not built yet (signoff/pending, review_e5).
     - The slack row and comparator_delay at every corner.
   * - E6
     - The README no longer opened with its results, its table and plots
       came from older runs than the rest of the documents, and it gave the
       first drawing's size.
     - minor
     - The README opens with the IP, its diagram and one table of every
       row, printed by scripts/datasheet_table.py from the values.csv files
       of the last clean-clone CI run (`make tables`), the same table as
       doc/datasheet.rst section 4. The array's size is read from the built
       GDS, the plots are redrawn from that run's model logs, and the
       history of the simulation time is in doc/failures.rst section 2.
     - README and datasheet tables from the clean-clone CI run of 30405c7.
   * - E7
     - integrator1_loop at ss_cold finds its operating point only by the
       transient fallback, after a singular matrix at x1p.
     - minor
     - Not built yet (signoff/pending, review_e7 and review_d9).
     - integrator1_loop and integrator2_loop at every corner without
       signoff's note.
   * - E8
     - The idle-tone figure reads the whole band against its median, so it
       shows limit cycles near 1.6 MHz and the rising noise at the band
       edge, not tones near DC.
     - minor
     - Not built yet (signoff/pending, review_e8).
     - A near-DC tone row at every corner.
   * - B1
     - signoff notes that bias_startup is not run in CI, since no row uses
       it (clean-clone CI run of b639bb9).
     - minor
     - The bench measures the integrators' common-mode dip during reset
       (signoff/pending, startup_cm_dip_ss_cold), which no row of the
       specification limits; it is run on its own with `signoff sim
       signoff/kpath.toml bias_startup --corner CORNER`. A row comes with the
       faster bias start, not built yet.
     - bias_startup at tt, ss_cold and ff_hot, outside CI.

