.. ==============================================================================
.. failures.rst : design failures met, with cause and fix
.. ==============================================================================

================
Design failures
================

1. Failures and fixes
=====================

Each design failure is listed below with its
cause and the fix that was made. Figures are from the schematic benches named.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Block
     - Failure
     - Cause
     - Fix
   * - kpath_ota
     - Only 79 mV across the tail at ss_cold.
     - A 0.13 µm input pair has a high threshold from the halo implant.
     - Input pair at 0.35 µm (VGS 0.46 V, 0.14 V across the tail).
   * - kpath_ota
     - Output common mode 13 mV below VCM.
     - Unequal mirror drain voltages, and the cascode bias current flowed
       through the tail.
     - The CMFB error amplifier is a replica of the first stage and the
       cascode bias diode sits on a replica tail. Offset now 4 mV.
   * - kpath_ota
     - Common-mode margin of integrator1 was 55 degrees at ff_hot.
     - Doublet of the 100 kΩ sense resistors with the error pair's gate.
     - 60 fF across each sense resistor and 4 kΩ degeneration of the error
       pair.
   * - kpath_integrator2
     - 27 degrees of margin at 150 MHz with the dummy TG at the summing
       node.
     - A TG of 1 % of R2 at ss_cold carries over 200 fF, which forms a low
       pole with Rz.
     - Dummy TGs moved to the far end of R2, where the feedback TGs also sit
       for Rd2.
   * - kpath_integrator2
     - After that move the TG reached 2.1 % of R2 at 0.5 V at ss_cold.
     - It now sees the first integrator's swing instead of a fixed 0.6 V.
     - Resized to 200 µm PMOS and 100 µm NMOS, at most 195 Ω from 0.35 V to
       0.85 V.
   * - kpath_integrator2
     - 48 degrees of differential margin.
     - Pole of Rz with the 40 fF on the summing node.
     - 3 kΩ in series with the Miller capacitor and 20 fF across Rz.
   * - kpath_bias
     - 11.75 µA out at tt and 12.8 µA at ff_hot.
     - Drain voltage difference in the NMOS mirror.
     - Narrower output device and 2 µm PMOS mirror.
   * - integrator benches
     - Gain ratio errors of +6.8 % and −0.66 % that were not in the circuit.
     - Slope windows inside the ringing after each step.
     - Slopes read from 4.5 ns after each step.
   * - kpath_phase_generator
     - Windows 45 ps too wide (1.4 % of Ts).
     - The flip-flop output fell 38 ps slower than it rose.
     - Master inverter, slave TG and output inverter resized.
   * - kpath_phase_generator
     - Clock to window was 69 ps off from Ts/2.
     - The clock gate lacked the complement branch's load.
     - Clocks use the same gate cell as the windows.
   * - kpath_phase_generator
     - Even phases drove one gate input and odd phases three.
     - Unequal phase loads give unequal boundaries.
     - Symmetric NAND and dummy gate input stages on the even phases.
   * - kpath_phase_generator
     - Capture window 0.19 ns setup and 0.2 ns hold at tt.
     - Small and uneven data gates.
     - Larger q inverter, NOR and input TG (setup 0.074 ns).
   * - phase_generator bench
     - Widths scattered by ±2 ps at ss_cold.
     - 20 ps maximum step with gear.
     - 10 ps maximum step.
   * - modulator bench
     - Run voided by a warning.
     - A capacitor line with one node.
     - Line corrected.
   * - modulator bench
     - Sequencer outputs changed 0.27 ns after the rising CLK edge, inside
       the retiming hold window at ss_cold (0.395 ns).
     - d_cosim puts outputs 1 ns after the clock unless its delay is set.
     - delay = 100 ps, for the counter's clock to output.
   * - modulator bench
     - 30 CPU-minutes were not enough for 0.94 µs at tt.
     - About 1,330 PSP devices, with 80 time points per nanosecond once the
       comparators run.
     - reltol 1e-3 in this deck, 1 ns maximum step, reset released 5 ns
       after the supply ramp, and a sinc3 window of three 24-bit boxcars
       (70 bits). The run now stops at 0.46 µs. It still misses the 7
       CPU-minute budget (listed in signoff/pending).
   * - modulator bench
     - A window of three 16-bit boxcars read +0.5 of full scale 1.4 % low,
       near the 1.5 % row.
     - A short sinc3 window leaves up to 0.67 % of quantisation error on the
       ideal loop, and more on the real one.
     - Three 24-bit boxcars (0.29 % on the ideal loop).
   * - density script
     - Start-up never ended in four of nine mismatch runs, so the density
       window did not fit.
     - Every comparator clock edge kicks the second integrator's output
       common mode by about 15 mV for under 0.2 ns, on top of a mismatch
       offset of up to 17 mV.
     - The common mode is averaged over one slot before it is held to the
       30 mV band. The kickback itself stays as it is.
   * - kpath_integrator1, kpath_integrator2
     - Both integrators sat at the rails when the enable rose, and the
       common mode took 141 ns after the ramp to settle.
     - With the enable low no feedback flows, so the input integrates to the
       rails.
     - A small TG across each integrating capacitor holds the output at the
       summing node while the enable is low.
   * - density script
     - Two comparator clocks rose together after the enable.
     - The enable gates the flip-flop inputs, so the first pulse of each
       clock is cut.
     - Clock pulses shorter than 2.25 slots are skipped.
   * - kpath_integrator2
     - The transistor loop burst with runs of eight bits at +0.5 of full
       scale, and the first integrator spanned 0.78 V against 0.40 V on the
       ideal loop.
     - The step across Rz arrives late at the next decision. Cz delays it by
       Rz·Cz (0.26 ns) and the closed OTA2 loop adds about 0.5 ns, so only
       two thirds of k0 is there half a slot after the window opens.
     - k0, k1 and k2 fitted to the measured lags (k0 0.36 to 0.62), with R2,
       C2, Rd2, Rz and Cz resized. Runs of four and a 0.40 V span at tt.
   * - kpath_integrator2
     - A fit with Rd2 kept at 91.14 kΩ raised R2 to 36.6 kΩ and Rz to
       22 kΩ, which lowered the OTA2 loop crossover from 321 to 261 MHz, and
       the next fit found no values at all.
     - A larger R2 and Rz lower the feedback factor of OTA2, so the lag grows
       with the compensation.
     - Rd2 lowered to 70 kΩ, where the array's DAC2 gates stay below 1 % of
       it at ss_cold (0.84 %), which keeps R2 at 29 kΩ and the crossover at
       266 to 308 MHz.
   * - kpath_ota
     - integrator2 had 51° of differential margin at tt and 54° at ff_hot with the first drawn array as its load.
     - The array's input spines ran 1060 µm long side by side, with 177 fF from inp to inn, which a differential signal sees twice, and the second pole of OTA2 fell.
     - inp and inn parted in the layout (6 fF between them), and Rc of OTA2 raised from 3 kΩ to 6 kΩ through a parameter of kpath_ota. 6 kΩ on OTA1 lifted its crossover to 600 MHz with 52° of margin, so OTA1 keeps 3 kΩ.
   * - integrator2_dc bench
     - integrator2_gain_ratio read −2.4 % at ss_cold once Rc of OTA2 was 6 kΩ.
     - The slope of the phase with both currents is their small difference, and it was still settling 4.5 ns into the phase at ss_cold.
     - Slopes read from 6.5 ns to 9.5 ns into each phase (+0.6 % at ss_cold on the same run).
   * - integrator DC benches
     - The operating point converged only through ngspice's transient fallback at ss_cold, and the DAC nodes were still settling when read.
     - VCM, the references and the inputs started at their levels with VDD at zero, and the summing-node common mode settles only through Rin.
     - Every source ramps from zero with the supply, the stimulus starts at 300 ns, and the summing-node drift is printed.
   * - kpath_integrator1
     - The first integrator sat near 1.8 units with its common mode 60 mV low when the enable rose at ss_cold.
     - Its reset gates were 26 to 84 kΩ at ss_cold.
     - Reset gates of 24 µm PMOS and 8 µm NMOS, at most 5.9 kΩ at ss_cold. The output is 0.34 units at the enable.
   * - kpath_integrator2
     - Reset gates of a few kΩ moved integrator2_gain_ratio to −1.25 %.
     - Their 16 fF sit on the summing node.
     - The small gates are kept, and the case is listed in signoff/pending.
   * - modulator bench
     - The run at ss_cold and −0.5 of full scale stopped with 'timestep too small' in the supply edge.
     - xtrtol=7 with a 1 ns step limit.
     - A step limit of 100 ps, which costs no iterations.
   * - kpath_phase_generator
     - Window widths spread by 9.0 ps σ under mismatch at tt.
     - Each width rested on two flip-flops, two clock branch inverters, two clock inverters and four gate stages of minimum devices.
     - One shared clock spine, a window flip-flop that sets both edges, and split edge-setting devices (1.18 ps at tt, 2.31 ps at ss_cold, still listed).
   * - kpath_phase_generator
     - Doubling every edge-setting stage of the window flip-flop cut the windows 350 ps short.
     - A faster master inverter let data race into the slave while both latches were transparent, most likely (not traced on waveforms).
     - Dropped, and the sizes of the second attempt kept.
   * - kpath_array layout
     - Magic and netgen and KLayout's LVS failed on the first drawing in turn.
     - Same net names in the comparator and the switch, ideal wire capacitors in the schematic, inline comments and x-lines that KLayout's reader takes for nets and subcircuits, and the kit's tap cells, which KLayout takes for devices.
     - Distinct net names, the estimate section removed, a cleaned copy of the schematic for KLayout, and taps drawn by hand.
   * - kpath_array layout
     - A systematic comparator offset of 2 to 5 mV on the extraction.
     - The ABBA pairs left up to 6 fF of imbalance between the sides.
     - ABAB pairs, the comparator mirrored about its centre with the sides exchanged, and levelled, shielded latch tracks.
   * - kpath_array layout
     - The extracted comparator decided in 1.76 ns at ss_cold, with 8 wrong decisions, against 0.72 ns on the schematic.
     - About 49 fF on each latch node and 52 fF on each output from risers into one channel of 40 tracks along the unit.
     - The comparator wired on a local channel of its own, the SR latch grouped and shielded (1.33 ns, no wrong decision). The rest is the risers into that channel, and the row stays listed.
   * - kpath_comparator
     - Two resizings on the drawn array did not bring the extracted decision under 1.2 ns at ss_cold: the NMOS latch pair doubled to 8 µm gave 1.297 ns (loser peak 11.6 % of vdd), the tail doubled to 16 µm gave 1.289 ns, against 1.332 ns.
     - On the extraction at ss_cold, xn and xp fall to half the supply 488 ps after the clock, separate by half the supply about 630 ps later, and the output inverter needs about 210 ps more. Each latch node carries 30.8 fF of wiring (11.9 fF to ground, mostly the shield tracks, and 7.2 fF to its partner, which counts twice in regeneration), so a larger device adds its own capacitance to what it drives.
     - Both dropped. The wiring of xn, xp, outp and outn has to be shortened in the drawing, and the row stays listed.
   * - kpath_array extraction
     - The modulator bench took 25.4 CPU-minutes at ss_cold on the extracted array, against 8.6 to 11.7 on the schematic.
     - Magic writes every finger as its own transistor, 1,600 PSP devices against 552 parallel groups. Merging them into one device with ng fingers was 5 % fast on the decision delay, because PSP then takes a gate-edge junction length of W/ng and lost 12 % of a drain's junction capacitance.
     - scripts/merge_fingers.py merges identical fingers into m copies with the mean junction area and perimeter on each net, which PSP's linear junction model sums exactly (decision delay 1.33215 ns against 1.33259 ns, 1.9 against 5 to 6 CPU-minutes; modulator 16.4 CPU-minutes at ss_cold).
   * - Build
     - On a clean clone, `signoff extract signoff/array.toml` refused to run, because the configuration names the merged netlist as the array's extraction, which that very step makes.
     - The extraction was taken through the sign-off configuration.
     - layout/extract.toml, a configuration with the array alone, serves the extraction.
   * - Model benches
     - model_mismatch lost the second integrator's loop figures under mismatch (DC gain −26.8 dB at tt, sample 1).
     - The sample's OTA offset moved the open-loop AC bench off its operating point.
     - The integrator decks of model_mismatch take the kit's plain sections instead of the mismatch ones. Only the array and the phase generator, whose offsets and window widths the row asks for, take the sample.
   * - Model benches
     - The model bench gave no figure at all at ss_cold, because its sweep's low end rose with a slope of 1.19 and the dynamic-range fit refused it.
     - A noise floor at ss_cold (−21 dB of SNDR at −80 dBFS) bends the low end of the sweep.
     - The bench prints its other figures and leaves the dynamic range out with the reason in its log, so the stretch row reads not measured.
   * - kpath_modulator
     - The model reaches 52.0 dB of peak SNDR at ss_cold against 66.7 dB at tt and 67.7 dB at ff_hot, with a flat in-band floor near −85 dBFS per bin at −6 dBFS.
     - At ss_cold the extracted comparator decides a 1 mV input 1.34 ns after its clock (τ 136 ps) and the TG gate follows 0.36 ns later, after its window has opened at 1.5625 ns, so many feedback pulses are cut short. The input-referred noise (7.3e-15 V²/Hz) alone allows about 68 dB at −6 dBFS.
     - With the ss_cold parameters, scripts/model_study.py gave 51.9 dB at −2 dBFS as built, 61.3 dB with the delay at 1 mV cut to 1.0 ns and 63.7 dB at 0.8 ns, while τ halved or no noise changed less than 1 dB. The comparator channel was reworked (kpath_array rows below): 1.10 ns at 1 mV and 0.30 ns on to the TG gate, and the model reads 63.1 dB of peak SNDR at ss_cold (signoff sim signoff/kpath.toml model --corner ss_cold, commit 3dce581).
   * - scripts/density.py
     - An exact density printed an error of 1.3e-16 % of full scale (ss_cold, sample 2), a figure that looks as if its unit's prefix were missing.
     - The difference of two floating-point values that should be equal.
     - The error is rounded to 1e-9 % of full scale, and a test checks that an exact match prints 0.
   * - kpath_array layout
     - With six of the eight comparator shields removed, drainp carried 18.8 fF and drainn 16.6 fF on the extraction, which would have set a systematic offset. It was not simulated.
     - inn ran beside drainp and outp beside drainn.
     - Each input track placed beside the drain of its own device, with the tracks in mirror order about one shield between xn and xp.
   * - kpath_array layout
     - In that order every +1 mV decision went to outn at ss_cold (8 wrong decisions, 1.17 ns).
     - inp kept the 0.30 µm spine gap next to drainp, and inn took the 0.42 µm pair gap next to drainn, so drainp carried 0.7 fF more (18.6 against 17.9 fF).
     - An input track takes the pair gap next to a comparator net (17.8 against 18.0 fF, 1.24 ns, no wrong decision).
   * - kpath_array layout
     - Metal3 and Metal5 minimum area failed in 16 and 32 places once the NMOS tracks moved to 0.6 µm above the devices and the SR latch series nodes went onto Metal2.
     - Risers shorter than a via pad, and via stacks left on the strapped series nodes.
     - Every riser is at least 0.58 µm long, and a node strapped on Metal2 gets no via stack.
   * - kpath_array layout
     - make klayout-lvs reported that the netlists differ with the NMOS tracks 0.6 µm above the devices, and with larger outpb and outnb inverters (3 µm and 6 µm) at any track height tried, while Magic and netgen matched and every device was paired.
     - KLayout paired y and qb of the symmetric SR latch only with a warning and put the unit's y pin on qb. Which way it goes follows the drawing, not the connectivity (most likely, not traced in the comparer).
     - Tracks 0.75 µm above the devices, and a text label y on the unit's own net, with which the comparer has paired them right in every sizing tried since.
   * - kpath_array
     - The extracted array reaches the TG gate 1.50 ns after the clock at ss_cold against 1.40 ns, with the comparator at 1.11 ns (1.33 ns and 1.96 ns before the rework).
     - Before the resizing, the TG gate followed outp by 0.60 ns at ss_cold: 342 ps for the outpb inverter (1 µm NMOS into 21 fF of wiring and a NOR input), 183 ps for the NOR and 75 ps for the upb driver.
     - Comparator output PMOS at 2 µm and outpb, outnb inverters at 2 µm and 4 µm, with a lower comparator channel (1.50 ns). The devices that switch only in reset were then shrunk off outp and outpb, the inverters skewed to 4 µm NMOS and 1.5 µm PMOS, and the NAND and NOR series pairs drawn in one diffusion each (1.406 ns). A 6 µm NAND, a 16 µm NOR PMOS and 6 µm inverter NMOS gave 1.391 ns (tt 0.81 ns, ff_hot 0.62 ns, comparator 1.11 ns at ss_cold), with the NMOS gates' window 29 ps longer than the window pulse at ss_cold against 12 ps shorter before.
   * - kpath_feedback_switch
     - On top of the 1.406 ns state, NAND series pairs at 6 µm and NOR PMOS pairs at 16 µm gave 1.408 ns at ss_cold.
     - The NAND path gained 32 ps, but the wider NOR inputs slowed the outpb inverter by 10 ps, and the PMOS gates then set the delay.
     - Kept in the final sizing, where 6 µm outpb and outnb NMOS make up the PMOS side (1.391 ns).
   * - kpath_feedback_switch
     - Wider drivers (up and dn PMOS 20 µm, upb and dnb NMOS 16 µm, their closing devices 12 µm and 20 µm) and 6 µm outpb and outnb NMOS, with the 4 µm NAND, gave 1.423 ns at ss_cold.
     - The drivers got no faster, because their input edges slowed under the larger gates, and the NAND took 228 ps against 205 ps.
     - Dropped. With the 6 µm NAND as well they gave 1.396 ns, against 1.391 ns without them.
   * - kpath_feedback_switch
     - On the 1.406 ns state, 6 µm outpb and outnb NMOS alone gave 1.417 ns at ss_cold.
     - The extra gate on outp slowed the NAND path by 14 ps more than the inverter gained on the PMOS side.
     - Dropped.
   * - kpath_array
     - A path's DAC loop (reference pin, spine, TG, spine, DAC pin) measured 96.8 Ω on path 0 and 314.5 Ω on path 7, a DAC1 weight spread of 2.23 % of Rd1 (design review D1). The capacitance-only extraction does not show it.
     - The references, DAC nets and supplies ran on single 0.6 µm Metal4 spines of 1,160 µm with every pin at the left end, so each path saw a different length of spine (88 mΩ/sq).
     - Every reference and DAC net on a 4 µm TopMetal2 strap (11 mΩ/sq), the references pinned at the left end and the DAC nets at the right, and each unit's Metal4 segment cut at the unit edges and tied to its strap by one stack. Every path now sees the same strap length, and the DAC1 loops differ by 0.11 Ω (0.0011 % of Rd1). The supplies got straps of the same kind.
   * - kpath_array
     - On the first strapped drawing clock_to_tg read 1.428 ns at ss_cold against 1.4 (1.391 ns on the Metal4 spines), comparator_delay_extracted 1.142 ns (1.107 ns) and integrator1_feedback_tg 1.091 % of Rd1 against 1 % (0.793 %), in the clean-clone CI run of 364dd16.
     - The eight straps lay over the whole unit at a 6 µm pitch. The dac1p strap covered xp but not xn (0.232 against 0.172 fF) and the dac2p strap covered the inp spine (4.79 fF against 1.16 fF to inn), so every DAC edge kicked the comparator unequally. With only these couplings set back to their first-drawing values in the extracted netlist, array_decision read 1.393 ns at ss_cold; the comparator's own nets alone gave 1.410 ns and the inputs alone 1.410 ns. The dac2p spine ran beside dac1n (268 fF). DAC2 settles through its small TG for nanoseconds after its window opens, and its pull through that capacitance still flowed in the DAC1 TG when integrator1_dc read the drop 3.5 ns into the window (the drop fell from 6.2 to 2.0 mV between 1 and 4.5 ns against 4.7 to 1.8 mV on the first drawing).
     - Only quiet straps cross the comparator, vss centred on the xp and xn tracks, vrefn and vdd beside it, and vrefp over the inn spine. The DAC1 straps run above the steering PMOS row, where the comparator has no shapes, and the DAC2 straps below the unit, which grew from 46.8 to 70.0 µm. VREFP now runs between the DAC1 and DAC2 spines (dac1n to dac2p 5.3 fF). At ss_cold: clock_to_tg 1.385 ns, comparator delay 1.099 ns, integrator1_feedback_tg 0.719 % and integrator2_feedback_tg 0.875 % (signoff sim signoff/kpath.toml, one bench each). A DAC1 strap with its edge 6 µm above the inn spine still coupled 3.2 fF into inn against 0.5 fF into inp, so the DAC1 straps start 14 µm above it, where dac1p and dac1n each couple 2.0 to 2.1 fF into inn and 0.5 fF into inp, and their opposite edges cancel.
   * - window deck
     - With KLU the eight nominal window widths at ss_cold moved by up to 0.9 ps against Sparse.
     - Neither solver reads them better: at reltol 1e-4 both leave about 0.4 ps rms of numerical error (0.45 and 0.41 ps rms), while reltol 1e-5 gives 0.05 ps with either, at twice the time. A 20 ps step limit instead of 40 ps changed nothing (0.39 ps).
     - KLU kept at reltol 1e-4, with the floor stated in the deck. It adds about 0.04 ps in quadrature to a 2 ps sigma.
   * - model at ss_cold
     - Timed at the TG gates, the model reads 55.5 dB peak SNDR at ss_cold against 60 dB (65.5 dB at tt), 51.5 dB at −6 dBFS (signoff sim signoff/kpath.toml model --corner ss_cold, commit c23d1be).
     - The windows open at the TG gates 1.38 ns after the clock at ss_cold, while a 1 mV dn decision arrives there at 1.41 to 1.43 ns and every tenfold smaller input 330 ps later (τ 143 ps), so small decisions lose part of their pulse. With τ at the 71 ps of tt the model reads 60.7 dB at −2 dBFS, with every decision 100 ps earlier 58.7 dB, with the windows 100 ps later 56.9 dB (scripts/model_study.py, one parameter at a time).
     - Not built yet; listed in signoff/pending (model_peak_sndr).
   * - window deck
     - Timed at the TG gates from each path's own clock edge, window_boundary_mismatch read 6.32, 3.76 and 2.17 ps rms at tt in samples 1 to 3 against 2 ps (make mismatch, commit c23d1be), where the w lines had read 0.8 ps σ.
     - The centres then carried each path's clock-line offset: the deck's clock_skew_rms_ps read 6.46, 4.09 and 1.71 ps in the same samples. A late clock moves the path's sampling instant, which the loop shapes, not its DAC pulse, which lies on the common grid of the window lines.
     - Centres put on the common grid (their own clock edge plus that clock's offset from the mean of the eight) for the row, and the model's openings, closings and decision times moved by each path's clock offset; the offsets are printed per path and sign.

2. Simulation time
==================

The simulation time of the check is listed below with its cause and the fix
that was made, from the first modulator runs to the clean-clone CI runs
before the configurations ran one after the other. A model bench's time is
the sum of the cpu_NAME_s figures that it prints. The modulator's times come
from ngspice's own time lines, which this build takes from the wall clock
(last row).

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Bench
     - Failure
     - Cause
     - Fix
   * - modulator bench
     - On the schematic at tt, 400 ns, the runs at −0.5, 0 and +0.5 of full scale took 1,331 s, 1,723 s and 1,714 s.
     - Any XSPICE device (here the bridges and d_cosim of the sequencer) makes ngspice lower trtol from 7 to 1 for the whole circuit.
     - `set xtrtol=7`, which keeps the default, and KLU halve the time points: 749 s, 640 s and 748 s, with densities of −0.50289, +0.00014 and +0.50289 against −0.49363, −0.00058 and +0.49870. The zero input agrees within 0.072 % of full scale. At ±0.5 the first 40 bits after the enable are the same, and the runs then drift apart by a few bits in the bursts of the first coefficients, so the densities differ by 0.42 % and 0.93 % of full scale, inside the 1.5 % row both ways.
   * - modulator bench
     - 16.4 to 19.8 CPU-minutes at ss_cold on the extracted array (CI run of 19d0671), against the architecture's 7.
     - Device evaluation is 90 % of the run, over about 27,000 time points at 400 ns, a quarter of them rejected, with Gear integration. The density window opened 32 slots after the start-up figure, which the window's accuracy does not need (doc/loop_design.rst section 5).
     - Trapezoidal integration (14,700 points at tt for 320 ns against 21,400 with Gear, 27 % less CPU), a guard of eight slots and a 320 ns run. The densities at tt agree with Gear's within the window's own error (section 2.1). In the clean-clone CI run of b639bb9 the bench took 12.5 to 13.2 CPU-minutes at ss_cold, eight runs at once; the budget is still missed (signoff/pending).
   * - integrator1_loop, integrator2_loop
     - 312 and 280 CPU-seconds at ss_cold.
     - Each bench opens its OTA loop with the extracted array as load and runs four AC sweeps, each after its own operating point, on Sparse 1.3.
     - KLU, with the same margins, crossovers and DC gains to every printed digit in 39 and 67 CPU-seconds (8 points a decade, as in the model benches).
   * - model bench
     - 16.6 CPU-minutes at ss_cold.
     - Its loop decks ran on Sparse 1.3, as the loop benches above.
     - KLU in the loop decks: 6.9 CPU-minutes (`signoff sim signoff/kpath.toml model --corner ss_cold`, commit 3dce581), 269 CPU-seconds of it in the window deck.
   * - block decks
     - At ss_cold integrator1_dc took 167 CPU-seconds, integrator2_dc 173, retime_window 140 and phase_generator 655.
     - Sparse 1.3.
     - KLU, with the same figures in 138, 148, 119 and 364 CPU-seconds (phase_generator's disabled check at reltol 1e-3). array_decision read 1.1072 ns instead of 1.1073 ns. In the model benches at tt the integrator gains moved by 3e-5 of their value and the path offsets not at all. The window deck keeps reltol 1e-4, where either solver leaves about 0.4 ps rms of numerical error on the nominal widths (section 1, window deck).
   * - model bench
     - Timed at the TG gates, a run took 16.5 to 19.0 CPU-minutes and a model_mismatch sample 22 (commit c23d1be, about eight simulations at once), against the architecture's 3.
     - The window deck, 61 ns of the phase generator with the extracted array (535 to 592 CPU-seconds), the eight-path comparator deck (278 to 303) and in model_mismatch the offset search (335).
     - The decks of one run start together, which cut a model run's wall time at tt from about 27 to 11.3 minutes under the same load but not its CPU. Listed in signoff/pending (model_cpu_budget).
   * - clean-clone CI
     - 78.9 minutes and 510 CPU-minutes on eight cores (commit 19d0671) and 82 minutes and 500 CPU-minutes (commit 9f658a4, on a shared machine), against the 240 CPU-minutes of design review D7.
     - Twelve modulator runs of 16.4 to 19.8 CPU-minutes each.
     - The modulator changes above. The run of b639bb9 (`bash .ci/run` with an empty HOME) took 72.1 minutes and 435.9 CPU-minutes, 163 of them in the twelve modulator runs (748 to 791 s each at ss_cold and 816 to 867 s at tt and ff_hot, eight at once). A run of a51c5d4 in a temporary folder with no ../shared beside it took 75.8 minutes and 466.7 CPU-minutes, its modulator runs 765 to 826 s at ss_cold. `signoff run signoff/array.toml` alone, after the run of b639bb9, took 2.3 minutes and 6.5 CPU-minutes, its three array_decision runs 126 s side by side.
   * - clean-clone CI
     - 93.8 minutes and 619.5 CPU-minutes on eight cores (commit 364dd16) and 109.8 minutes and 639.4 CPU-minutes (commit 24ae00f, with up to three other ngspice beside it for most of the run).
     - The model benches timed at the TG gates run the window and eight-path comparator decks in each of their sixteen runs, and start their decks together. On 364dd16 the model bench took 843 to 967 CPU-seconds a corner and a model_mismatch sample 1,097 to 1,205, and the twelve modulator runs read 1,013 to 1,086 s of ngspice elapsed time at ss_cold and 1,028 to 1,335 s at tt and ff_hot with the model decks beside them. On 24ae00f they read 1,387 to 1,413 s of ngspice analysis time at ss_cold.
     - None in those commits (next row).
   * - clean-clone CI
     - 85.8 minutes and 587 CPU-minutes on eight cores on a quiet machine (commit 178952b), with up to 25 ngspice at once, a load over 20, and two to four ngspice in the last 20 minutes. By bench: modulator, 12 runs, 196 CPU-minutes (806 to 1,341 s each); model_mismatch, 9 runs, 173 (1,059 to 1,236 s); model_agreement, 3 runs, 61; model, 3 runs, 45 (803 to 980 s); the fault rz_decimal_slip, the model bench at three corners, 23; everything else about 89. A model bench at ss_cold spent 447 CPU-seconds in its window deck, 269 in the comparator deck, 165 in both loop decks, 41 in the noise deck and 20 in the model.
     - make check started both configurations side by side, each with signoff's default of one job a core, and every model bench starts up to four ngspice of its own on the one core that signoff counts for it. The load stretches every run.
     - The configurations one after the other, each with `signoff run -j N` and N from nproc, and the project's own rows ordered longest first (README section 1.4). The decks of a model bench run one after another.
   * - ngspice time lines
     - The modulator's times of the runs above grew with the load, 748 to 791 s at ss_cold eight at once (b639bb9) and 1,387 to 1,413 s beside other decks (24ae00f).
     - This ngspice build takes its analysis time and its elapsed time from the wall clock. A small RC deck of 2,002,405 time points read 6.80 s of analysis time alone, with 6.80 s of user and system time, and 18.24 s sharing its core with a busy loop, with 9.13 s of user and system time.
     - scripts/cpu_table.py names how each run was timed, and the check runs one simulation a core, where the clock time of a single-threaded run is its CPU time.

2.1 Gear and trapezoidal integration
------------------------------------

The modulator deck runs 320 ns with trapezoidal integration, `set
xtrtol=7` and KLU, and opens its density window eight slots after the
start-up figure. doc/loop_design.rst (section 5) shows on the loop model
that a longer guard reads DC no better and that the 70-bit window cannot be
shortened. Gear and trapezoidal integration are compared below on the
extracted array at tt, commit 0f8c5ad (`signoff sim signoff/kpath.toml
modulator --corner tt --at xin=-0.5,0,0.5 --samples 0 -j 3`, once with
`.options method=gear` in a copy), six runs sharing the eight cores.

======  ============  ============  ==========  ================  =============
Input   Gear density  Trapezoidal   Difference  Time points,      CPU,
                      density                   Gear / trap       Gear / trap
======  ============  ============  ==========  ================  =============
−0.5    −0.49812      −0.49812      0           21,412 / 14,695   1,061 / 785 s
0       −0.00188      +0.00087      0.275 %FS   21,503 / 14,682   1,067 / 776 s
+0.5    +0.50333      +0.50260      0.073 %FS   21,404 / 14,698   1,074 / 783 s
======  ============  ============  ==========  ================  =============

At ±0.5 the bits after 150 ns are the same, and the first integrator spans
0.388 to 0.389 V both ways. At zero input both sit in the same limit cycle
(runs of three, 0.577 V) at another phase, which the window reads 0.275 %
of full scale apart. That is within the window's own error on the loop
model (0.38 % with the loop's start, 0.45 % on the ideal loop), but above
the 0.1 % that the adoption of xtrtol was held to. One bit in the middle of
the window weighs 6.25 % of full scale, so the two readings differ by a
phase of the pattern, not by a bit. Start-up reads 0.0397 µs and power 3.61
to 3.63 mW both ways.
