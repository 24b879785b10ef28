.. ==============================================================================
.. corners.rst : corner crossings and mismatch of the kpath blocks
.. ==============================================================================

==============================
Corner crossings and mismatch
==============================

1. Phase generator under mismatch
=================================

Every feedback window w_n must open and close on the grid of Ts = 3.125 ns.
A spread of its width from path to path is a spread of path gain, and a
spread of its boundaries is a spread of feedback timing, so the architecture
budgets both at σ ≤ 2 ps. A shift common to all eight paths is a delay of the
whole loop and is not counted.

The first cut made each window a NAND of two retimed phases followed by three
inverters, with the phases from sixteen flip-flops on four clock branches,
each flip-flop with its own clock inverter. Under mismatch the width of a
window then rests on two different flip-flops, two branch inverters, two
clock inverters and the rise against the fall of four gate stages, and its
devices of 0.4 µm to 1.3 µm by 0.13 µm gave 9.0 ps σ of width at tt.

The phase generator now ends each window in a window flip-flop of its own. The
NAND of theta_2n and theta_(2n+10) is its data, and the flip-flop captures it
one clock edge later, so w_n = theta_(2n+1) and theta_(2n+11) as before, but
both window edges are timed by that one flip-flop's clock edges. Every
flip-flop hangs on a single clock line (spine) and its complement (spineb),
whose drivers are shared, so their mismatch moves all windows alike. Only the
window flip-flop's master inverter, slave gate and output inverter and the
window driver after it set a width or a boundary.

Those devices are wide, and each is drawn as four or six single-finger
instances. The kit draws one length and one width deviation (2 nm and 4 nm σ)
for each instance whatever its width, which at L = 0.13 µm is a 1.5 % current
error that no amount of width removes; separate fingers average it. The
sixteen phase flip-flops and the comparator clock gates keep their first-cut
sizes, because they only set data arrival.

The table below gives the sizes that set the window edges.

===================  ==========================  ===========================
Stage                NMOS                        PMOS
===================  ==========================  ===========================
master inverter      4 × 0.75 µm / 0.13 µm       4 × 1.5 µm / 0.13 µm
slave gate           4 × 0.75 µm / 0.13 µm       4 × 1.5 µm / 0.13 µm
flip-flop output     6 × 1.5 µm / 0.13 µm        6 × 1.5 µm / 0.13 µm
driver, pre          4 × 1.2 µm / 0.13 µm        4 × 2.4 µm / 0.13 µm
driver, w and wb     4 × 1.5 µm / 0.13 µm        4 × 3 µm / 0.13 µm
spine, spineb        16 µm, 12 µm (shared)       32 µm, 24 µm (shared)
===================  ==========================  ===========================

2. Benches
==========

The phase_generator bench loads the phase generator with kpath_array itself,
whose inputs, references and DAC nodes are fed through the impedances of the
array_decision bench. Its input sits 20 mV above zero, so every path steers
its up gates in each window.

window_mismatch runs the enabled part of the same bench on one mismatch
sample and prints each window's width and boundary against the mean of the
eight, and their rms (width_rms_ps, boundary_rms_ps). The CI rows
window_width_mismatch and window_boundary_mismatch hold that rms to 2 ps in
each of three samples at every corner. The rms of eight values about their
mean estimates σ·√(7/8), so a sample passes a window σ of 2 ps with a little
margin.

array_offset finds the input offset of each comparator path in one mismatch
sample. Each transient is one frame in which the differential input holds a
trial level for each path around that path's clock edge, and ten halvings of
±64 mV leave a bracket of 0.125 mV. A threshold outside the range fails the
run.

3. Commands
===========

The crossings and the mismatch runs stay outside CI. Their configurations,
corners/crossings.toml and corners/mismatch.toml, include signoff/kpath.toml
and only add corners or rows, and make check never reads that folder.

===============================  ==============================================
Command                          Runs
===============================  ==============================================
make crossings                   each block bench at the crossings of section 4
make crossings-modulator         modulator at ss_rc_fast_cold, xin = 0 and +0.5
make mismatch                    window_mismatch and array_offset, 30 samples
                                 at tt and ss_cold (MISMATCH_SAMPLES=N)
===============================  ==============================================

scripts/corner_figures.py collects the printed figures of every run folder
and computes the per-path mean and σ of the mismatch runs.

4. Crossings
============

The crossings below add to the three corners of the limits file.

==================  =======  =======  ======  ========  ========
Corner              Process  VDD (V)  T (°C)  RES, CAP  HBT
==================  =======  =======  ======  ========  ========
slow_cold           ss       1.08     −40     typical   typical
fast_hot_low        ff       1.08     105     bcs       bcs
ss_rc_fast_cold     ss       1.08     −40     bcs       wcs
ss_rc_fast_hot      ss       1.08     105     bcs       wcs
ff_rc_slow_cold     ff       1.32     −40     wcs       bcs
ff_rc_slow_hot      ff       1.32     105     wcs       bcs
sf, fs              sf, fs   1.20     27      typical   typical
==================  =======  =======  ======  ========  ========

RESULTS_CROSSINGS

5. Mismatch
===========

RESULTS_MISMATCH
