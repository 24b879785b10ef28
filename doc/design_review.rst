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
S2. Each line below gives the failing case, its severity, the fix now in the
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
     - The window (sinc3 of three 24-bit boxcars) opens 32 slots after the
       measured start-up and after the last run of more than 16 equal bits,
       and the bench fails if it does not fit. Both integrators are held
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
