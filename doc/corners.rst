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
devices of 0.4 µm to 1.3 µm by 0.13 µm gave 9.0 ps σ of width at tt (16
paths of two samples, capacitors in place of the array).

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

The phase generator meets its rows at the three corners of the limits file
with the array as its load, as the table below gives. The power column is the
whole bench supply, phase generator and array together, so the phase
generator and the switch drivers stay under the 1.3 mW of the architecture at
tt. The phase generator alone drew 0.90 mW at tt with capacitors standing in
for the array, against 0.50 mW in the first cut.

=======  ===========  ===========  ========  =========  =========  ==========
Corner   Width error  Boundary     Disabled  Setup      Hold       Power
         (%Ts)        spread (ps)  lines     (ns)       (ns)       (mW)
=======  ===========  ===========  ========  =========  =========  ==========
tt       0.222        0.120        0         0.093      0.176      1.125
ss_cold  0.348        0.125        0         0.143      0.301      0.879
ff_hot   0.012        0.075        0         0.030      0.132      1.470
=======  ===========  ===========  ========  =========  =========  ==========

The figures come from ``signoff sim signoff/kpath.toml phase_generator``
and ``retime_window`` at each corner, on commit 4fbde03 and the schematics.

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

Each bench ran once at its six crossings with
``signoff sim corners/crossings.toml BENCH --corner slow_cold,fast_hot_low,ss_rc_fast_cold,ss_rc_fast_hot,ff_rc_slow_cold,ff_rc_slow_hot --samples 0 -j 1``,
and the integrator DC benches also with ``--corner sf,fs``, as make crossings
does. The runs were made on this branch from commit 5575411 on, whose later
commits change only the phase generator, its benches, the scripts and the
configurations,
so the integrator, OTA and array netlists are those of commit 0bf74ce. The
phase_generator and retime_window crossings ran on commit 4fbde03 and the
modulator run on the phase generator of commit 063f691. Every figure below is
the row's figure as signoff sim printed it, on the schematics. In the tables
ss_rcf stands for ss_rc_fast and ff_rcs for ff_rc_slow.

The first integrator meets its rows at every crossing (gain ratio within
0.9983 to 0.9995, forward TG at most 0.977 %, feedback TG at most 0.862 %).

The figures of integrator1_dc are given below, in % for the TG rows.

=======================  =========  ============  ===========  ==========  ===========  ==========
Row                      slow_cold  fast_hot_low  ss_rcf_cold  ss_rcf_hot  ff_rcs_cold  ff_rcs_hot
=======================  =========  ============  ===========  ==========  ===========  ==========
integrator1_gain_ratio   0.9983     0.9992        0.9992       0.9992      0.9995       0.9985
integrator1_forward_tg   0.8431     0.1778        0.9769       0.4519      0.1197       0.09837
integrator1_feedback_tg  0.7762     0.5069        0.8623       0.8394      0.4667       0.4581
=======================  =========  ============  ===========  ==========  ===========  ==========

=======================  ======  ======
Row                      sf      fs
=======================  ======  ======
integrator1_gain_ratio   0.9993  0.9988
integrator1_forward_tg   0.2127  0.265
integrator1_feedback_tg  0.559   0.7268
=======================  ======  ======

The second integrator misses two rows. Its gain ratio error reaches −1.10 %
at fast_hot_low and −1.25 % at ss_rc_fast_hot (limit ±1 %), and its forward
TG reaches 1.04 % of R2 at ss_rc_fast_cold (limit 1 %). All three misses
come at crossings with bcs resistors, whose lower R2 and Rd2 raise the share
of the TG resistance.

The figures of integrator2_dc are given below, in %.

=======================  =========  ============  ===========  ==========  ===========  ==========
Row                      slow_cold  fast_hot_low  ss_rcf_cold  ss_rcf_hot  ff_rcs_cold  ff_rcs_hot
=======================  =========  ============  ===========  ==========  ===========  ==========
integrator2_gain_ratio   -0.9865    -1.101        -0.9929      -1.254      -0.4001      -0.1091
integrator2_forward_tg   0.9371     0.1098        1.041        0.3081      0.06476      0.05419
integrator2_feedback_tg  0.7099     0.4449        0.7896       0.7366      0.4092       0.399
=======================  =========  ============  ===========  ==========  ===========  ==========

=======================  =======  =======
Row                      sf       fs
=======================  =======  =======
integrator2_gain_ratio   -0.7126  -0.6841
integrator2_forward_tg   0.1148   0.1415
integrator2_feedback_tg  0.4906   0.6377
=======================  =======  =======

The array meets its rows at every crossing. Its bench has no poly resistor,
so slow_cold and ss_rc_fast_cold give the same figures.

The figures of array_decision are given below, delays in ns.

================  =========  ============  ===========  ==========  ===========  ==========
Row               slow_cold  fast_hot_low  ss_rcf_cold  ss_rcf_hot  ff_rcs_cold  ff_rcs_hot
================  =========  ============  ===========  ==========  ===========  ==========
comparator_delay  0.7202     0.4547        0.7202       0.6692      0.3129       0.3739
clock_to_tg       1.095      0.6857        1.095        1.036       0.4685       0.5359
decision_errors   0          0             0            0           0            0
================  =========  ============  ===========  ==========  ===========  ==========

The phase generator meets its rows at every crossing, as the table below
gives. It holds no poly resistor or MIM capacitor, so slow_cold and
ss_rc_fast_cold give the same figures, and ff_rc_slow_hot gives those of
ff_hot.

================  ===============  ==================  ========  ==========
Corner            Width error      Boundary spread     Disabled  Power
                  (%Ts)            (ps)                lines     (mW)
================  ===============  ==================  ========  ==========
slow_cold         0.348            0.125               0         0.879
fast_hot_low      0.026            0.030               0         0.961
ss_rc_fast_cold   0.348            0.125               0         0.879
ss_rc_fast_hot    0.195            0.095               0         0.876
ff_rc_slow_cold   0.108            0.120               0         1.411
ff_rc_slow_hot    0.012            0.075               0         1.470
================  ===============  ==================  ========  ==========

The retiming flip-flops meet their setup and hold rows at every crossing.
The figures in ns are given below.

============  =========  ============  ===========  ==========  ===========  ==========
Row           slow_cold  fast_hot_low  ss_rcf_cold  ss_rcf_hot  ff_rcs_cold  ff_rcs_hot
============  =========  ============  ===========  ==========  ===========  ==========
retime_setup  0.1429     0.07407       0.1429       0.1428      0.02406      0.0303
retime_hold   0.3009     0.1884        0.3009       0.3009      0.1134       0.1322
============  =========  ============  ===========  ==========  ===========  ==========

Both integrator loops keep their phase margins above 55° at every crossing.
The lowest are the first integrator's common-mode margin, 56.9° at
ss_rc_fast_hot, and its differential margin, 60.4° at ff_rc_slow_cold. The
margins in degrees are given below, the first integrator above the second.

===========================  =========  ============  ===========  ==========  ===========  ==========
Row                          slow_cold  fast_hot_low  ss_rcf_cold  ss_rcf_hot  ff_rcs_cold  ff_rcs_hot
===========================  =========  ============  ===========  ==========  ===========  ==========
integrator1_phase_margin     63.11      62.43         60.73        63.7        60.38        66.83
integrator1_cm_phase_margin  62.03      58.97         57.68        56.95       68.46        67.45
===========================  =========  ============  ===========  ==========  ===========  ==========

===========================  =========  ============  ===========  ==========  ===========  ==========
Row                          slow_cold  fast_hot_low  ss_rcf_cold  ss_rcf_hot  ff_rcs_cold  ff_rcs_hot
===========================  =========  ============  ===========  ==========  ===========  ==========
integrator2_phase_margin     66.89      64.85         62.33        65.05       74.92        75.2
integrator2_cm_phase_margin  69.35      67.1          65.34        65.09       76.2         75.03
===========================  =========  ============  ===========  ==========  ===========  ==========

The modulator bench at ss_rc_fast_cold and xin = 0 did not finish within its
40-minute limit (the bench's minutes = 40) on a machine shared by four
workers, so it gave no figure. It was run once, with
``signoff sim corners/crossings.toml modulator --corner ss_rc_fast_cold
--at xin=0 --samples 0 -j 1``, and make crossings-modulator repeats it with
xin = +0.5 as well.


5. Mismatch
===========

The mismatch runs were made on commit 4fbde03 with
``signoff sim corners/mismatch.toml window_mismatch --corner tt,ss_cold --samples 3 -j 1``
and the same for array_offset, and the tables below were printed by
``python3 scripts/corner_figures.py mismatch OUT`` on their run folders. Only
three samples of each corner could be run in the time the shared machine
left, not the thirty that make mismatch runs, so each σ below rests on three
values. The CI rows judge the rms of the eight paths in each sample, which
rests on eight.

5.1 Window widths and boundaries
--------------------------------

Every figure is a deviation from the mean of the eight paths in its own
sample, so a mean is a systematic spread and a σ a random one. Pooled over
the eight paths and three samples (24 values, 21 degrees of freedom), the
width σ is 1.18 ps at tt and 2.31 ps at ss_cold, and the boundary σ is
0.60 ps at tt and 1.43 ps at ss_cold (make mismatch prints these pooled
figures beside each per-path table). The first cut gave 9.0 ps of width σ at
tt, in two samples with capacitors in place of the array. The boundaries
meet the 2 ps budget at both corners when pooled, although path 4 reads
2.60 ps at ss_cold from its three samples. The widths meet it at
tt and miss it at ss_cold, where the row window_width_mismatch reads 2.00,
2.74 and 1.59 ps rms in the three samples, so two of them fail. The
per-path σ of three samples scatters by about half of itself, so its worst
path (7 for widths, 4 for boundaries) marks no weaker path.

The next step is to widen the window flip-flop's output inverter and the
driver's pre stage by about half and to draw their devices at L = 0.18 µm,
which lowers the length term by a third. It costs power and delay and has
not been simulated yet.

The window widths per path are given below.

====  ============  =================  =========  ==============
Path  tt mean (ps)  ss_cold mean (ps)  tt σ (ps)  ss_cold σ (ps)
====  ============  =================  =========  ==============
0     -0.42         -0.80              0.54       1.96
1     0.43          0.71               0.62       1.48
2     -0.86         -2.11              1.03       1.31
3     0.62          1.13               1.30       2.25
4     0.46          0.87               0.78       1.62
5     0.07          0.43               1.63       2.54
6     0.20          0.77               0.99       1.60
7     -0.51         -0.99              1.96       4.18
====  ============  =================  =========  ==============

The window boundaries per path are given below.

====  ============  =================  =========  ==============
Path  tt mean (ps)  ss_cold mean (ps)  tt σ (ps)  ss_cold σ (ps)
====  ============  =================  =========  ==============
0     -0.23         -0.16              0.15       0.81
1     0.19          0.60               0.55       1.19
2     -0.57         -1.31              0.26       1.09
3     -0.05         -0.15              0.17       0.66
4     0.03          -0.11              1.29       2.60
5     -0.18         -0.69              0.31       0.14
6     0.48          0.97               0.54       2.06
7     0.32          0.86               0.29       0.46
====  ============  =================  =========  ==============

5.2 Comparator offsets
----------------------

Every path meets the 10 mV budget at both corners. The σ of a path over
the three samples is at most 7.15 mV at tt (path 6) and 5.21 mV at ss_cold
(path 4), and the spread of all 24 offsets about the mean of each sample is
5.07 mV at tt and 4.48 mV at ss_cold.

The means do not scatter about zero as three samples of a 5 mV σ would. Path
1 sits near +6 mV and path 0 near −5 mV in every sample at both corners, so
part of each offset is systematic. It may come from the array (kickback of a
neighbouring path onto the shared input, or its clock and window lines) or
from this bench's input steps, which fall 1.5 ns before each path's clock
edge while the path before it is still deciding. It has not been traced.

The offsets per path are given below.

====  ============  =================  =========  ==============
Path  tt mean (mV)  ss_cold mean (mV)  tt σ (mV)  ss_cold σ (mV)
====  ============  =================  =========  ==============
0     -4.94         -4.19              2.26       1.75
1     6.15          5.90               1.05       2.04
2     -2.65         -2.48              2.62       1.66
3     -3.27         -2.52              2.21       2.38
4     0.85          1.31               4.80       5.21
5     3.06          2.90               4.56       3.00
6     -0.06         -0.85              7.15       4.98
7     -3.69         -3.73              2.86       1.83
====  ============  =================  =========  ==============


6. Window width, resizing trials
================================

Four resizings of the window flip-flop and window driver were simulated at
ss_cold on the schematic of commit 0af51da, each with
``signoff sim signoff/kpath.toml window_mismatch --corner ss_cold --samples N -j J``.
Every added device is one more single-finger instance of the finger beside
it, at L = 0.13 µm. None of them lowered the width rms, so the cell keeps
the sizes of section 1.

The trials are listed below.

=====  ===================================================================
Trial  Change against section 1
=====  ===================================================================
A      flip-flop output, driver pre, w and wb stages and pass gates doubled
B      as A, and the slave gate doubled
C      master inverter NMOS and slave gate NMOS doubled, nothing else
D      every edge-setting stage doubled (A, B and the master inverter)
=====  ===================================================================

The cell of section 1 reads 2.00, 2.74 and 1.59 ps of width rms in samples
1 to 3. The figures of each trial are given below, in ps. The mean width is the
mean of the eight windows, so its shift from Ts = 3125 ps shows a systematic
change.

=====  ======  ===========  ==============  ==========
Trial  Sample  Width rms    Boundary rms    Mean width
=====  ======  ===========  ==============  ==========
A      2       3.38         1.95            3123.91
B      1       2.44         1.63            3149.13
C      1       4.04         1.58            3171.72
C      2       1.95         0.89            3170.85
C      3       2.47         1.18            3172.32
D      1       70.92        35.78           2746.72
D      2       46.48        22.26           2801.19
=====  ======  ===========  ==============  ==========

Trial D breaks the window flip-flop. The mean width falls by about 350 ps
and the widths scatter by up to 150 ps, so an edge no longer comes from a
clean clock edge. Trial B loads spineb exactly as D does and works, so the
doubled master inverter is what breaks it. The likely cause is data racing
through the faster master into the slave while both latches are
transparent, but this has not been traced on waveforms. Trials B and C move
the mean width 24 ps and 46 ps above Ts (0.8 %Ts and 1.5 %Ts), so they
would need the output ratio retrimmed before window_width_error could be
met.

Note that a fixed seed does not give the same draws once instances are
added. ngspice draws the deviations instance by instance in netlist order,
so every window device after the first added one takes a new draw, and a
trial's sample n is a fresh sample rather than the draw of section 1 on a
new size. With eight paths a sample's rms scatters by about a quarter of
itself, so a trial needs all three samples, preferably more, before it can
be judged.
Even so, the widths did not fall as the device areas rose, which suggests
that the width spread is not set by the area of these devices alone.

7. Second integrator after the loop compensation
================================================

The second integrator was resized for the loop lags (R2 29.2 kΩ, Rd2 70 kΩ,
Rz 17.4 kΩ, C2 491 fF, Cz 15 fF) and OTA2's Rc raised to 6 kΩ after the
crossings of section 4 ran. Its two benches were rerun at the crossings with
the first drawn array extracted (``make build/crossings/integrator2_dc.log
build/crossings/integrator2_loop.log``, then the sf and fs run), with the
integrator2_dc slopes still read from 4.5 ns into each phase. The table
below gives the figures.

================  ============  ============  ===========  ============
Corner            Gain ratio    Forward TG    Feedback TG  Differential
                  error (%)     (%)           (%)          margin (°)
================  ============  ============  ===========  ============
slow_cold         −0.82         0.64          0.93         54.4
fast_hot_low      0.33          0.08          0.58         53.1
ss_rc_fast_cold   −0.16         0.71          **1.03**     49.5
ss_rc_fast_hot    0.94          0.21          0.96         53.7
ff_rc_slow_cold   0.61          0.04          0.53         58.8
ff_rc_slow_hot    0.84          0.04          0.52         63.5
fs                0.35          0.10          0.83         not run
================  ============  ============  ===========  ============

The feedback TG row misses at ss_rc_fast_cold, where slow switches meet the
low Rd2 of bcs resistors, and the margins miss at five crossings on that
array, whose inp and inn spines ran side by side with 177 fF between them.
With the spines parted on a trial of the same drawing, integrator2_loop read
56.9° at ss_rc_fast_cold and 60.0° at fast_hot_low. The final array was
not run at the crossings. Both cases are listed in signoff/pending.

8. Crossings on the final array
===============================

Every block bench was run again at the crossings with the final array, its
extraction merged finger by finger (scripts/merge_fingers.py), by ``make
crossings`` on commit 84a921c. The worst figure of each row is given below.
The array and the phase generator hold no resistor, so ss_rc_fast_cold reads
the same as slow_cold for them.
The comparator channel and the steering gates were reworked after this run
(doc/failures.rst), and the crossings have not been run on the reworked
array. Its comparator_delay and clock_to_tg at the three corners are in
the datasheet.

============================  ===========  ================  ==========
Row                           Worst        Crossing          Limit
============================  ===========  ================  ==========
comparator_delay              1.332 ns     slow_cold         1.2
clock_to_tg                   1.960 ns     slow_cold         1.40
decision_errors               0            every crossing    0
integrator1_gain_ratio        1.0033       ss_rc_fast_cold   0.99–1.01
integrator1_forward_tg        **1.008 %**  ss_rc_fast_cold   1.0
integrator1_feedback_tg       0.976 %      ss_rc_fast_cold   1.0
integrator1_phase_margin      60.2°        ff_rc_slow_cold   55
integrator1_cm_phase_margin   56.9°        ss_rc_fast_hot    55
integrator2_gain_ratio        0.451 %      ss_rc_fast_hot    ±1
integrator2_forward_tg        0.711 %      ss_rc_fast_cold   1.0
integrator2_feedback_tg       **1.036 %**  ss_rc_fast_cold   1.0
integrator2_phase_margin      55.4°        ss_rc_fast_cold   55
integrator2_cm_phase_margin   65.3°        ss_rc_fast_hot    55
window_width_error            0.361 %Ts    slow_cold         1.0
window_boundary_spread        0.225 ps     ff_rc_slow_cold   2.0
windows_disabled              0            every crossing    0
retime_setup                  0.143 ns     slow_cold         0.38
retime_hold                   0.301 ns     ss_rc_fast_hot    0.78
============================  ===========  ================  ==========

The two TG rows miss at ss_rc_fast_cold, where slow switches meet the low
resistors of the bcs corner, by under 4 % of their limit. The second
integrator's margin of section 7 is met on the final array at every
crossing. Both stay in signoff/pending under corner_crossings.

The modulator ran at ss_rc_fast_cold, the fast-RC, slow-comparator case,
on commit 0f8c5ad with the extracted array (``signoff sim
corners/crossings.toml modulator --corner ss_rc_fast_cold --at xin=0,0.5
--samples 0 -j 2 --out build/crossings/modulator``, the run of make
crossings-modulator with two jobs). Bits from 150 ns, longest run after
100 ns and the first integrator's differential span after 100 ns were read
from its run folders with scripts/density.py's read_run:

=====  =======  ========  =========  =================================  ===========  =========
Input  Density  Error     Start-up   Bits                               Longest run  INT1 span
=====  =======  ========  =========  =================================  ===========  =========
0      −0.0020  0.203 %   0.040 µs   100011001110001110001110001100111  3            0.715 V
+0.5   0.5004   0.043 %   0.040 µs   001111111001111001111111100111110  8            0.937 V
=====  =======  ========  =========  =================================  ===========  =========

The density, start-up and power rows hold there (2.52 mW from VDD, 2.63 mW
in all at zero input), but the loop shows the bursts of the first cut's
excess delay (section 4 of doc/loop_design.rst): runs of eight at +0.5 and
a first integrator span of 0.94 V, against runs of four and 0.40 V at tt.
Fast passives raise the loop's gain while slow transistors lengthen OTA2's
lag, the case that design review D2 names for the SFDR at ss_cold. The model
has not been run at the crossings (make crossings-model is not built), so
this corner has no SNDR or SFDR yet; it stays in signoff/pending under
corner_crossings. Each run took 705 CPU-seconds, 13,300 time points, with
other simulations sharing the eight cores.

9. Thirty samples on the final array
====================================

9.1 At the TG gates, redrawn spines
-----------------------------------

window_mismatch times each path's up, upb, dn and dnb gates, both decision
signs, from that path's clock line (design review D6). `signoff sim
corners/mismatch.toml window_mismatch --corner ss_cold --samples 30 -j 7`
and the tt run of `make mismatch` on commit c23d1be (redrawn spines,
merged extraction) gave the widths below, printed by
scripts/corner_figures.py from the run folders. The tt run was ended after
21 of its 30 samples to leave the cores to the clean-clone CI run, so its
σ rests on 21 values (known to about 16 %), the ss_cold σ on 30 (about 13
%). array_offset ran its 30 samples at tt (3 at ss_cold before it was
ended). The seeds are fixed: samples 1 to 6 at ss_cold gave the same
widths to every printed digit in two runs.

==============================  ========  =========  =================
Figure                          tt        ss_cold    Budget (σ)
==============================  ========  =========  =================
Samples                         21        30
Width, up, worst path σ         2.10 ps   3.43 ps    2 ps
Width, up, pooled σ             1.87 ps   3.16 ps    2 ps
Width, dn, worst path σ         1.82 ps   3.17 ps    2 ps
Width, dn, pooled σ             1.48 ps   2.84 ps    2 ps
Offset, worst path σ (30 at tt) 5.84 mV   —          10 mV
Offset, pooled σ                4.52 mV   —          10 mV
==============================  ========  =========  =================

The widths at the TG gates are wider spread than at the w lines (section
9.2: 1.36 and 2.87 ps worst path), since the steering gates add their own
mismatch. The up windows, steered by the NAND and its PMOS driver, spread
more than the dn windows. Both miss the budget at ss_cold on every path,
and the up windows exceed it slightly at tt on paths 2 and 6 (2.10 and 2.07
ps; signoff/pending, window_width_ss_cold). The CI row window_width_mismatch, the rms of the
sixteen widths of one sample at tt, reads 1.12 and 1.66 ps in samples 1
and 2.

The boundaries of these runs were timed from each path's own clock edge,
which carried the clock-line offset of that path (clock_skew_rms_ps 1.7 to
6.5 ps at tt) into them; the sampling instant that such an offset moves is
shaped by the loop, while the DAC pulse stays on the window lines' grid
(doc/failures.rst). The deck now puts every boundary on the common grid;
`signoff sim signoff/kpath.toml window_mismatch --corner tt --samples 2`
with it reads 1.30 and 1.45 ps rms against 2 ps. Thirty samples of the
boundaries on the common grid have not been run.

9.2 At the w lines, first spines
--------------------------------

``make mismatch MISMATCH_JOBS=2`` ran window_mismatch and array_offset with
30 samples at tt and ss_cold on commit 84a921c, with the merged extraction
of the final array, and scripts/corner_figures.py printed the figures below
from its run folders. Each σ rests on 30 values, so it is known to about
13 %.

==============================  ========  =========  =================
Figure                          tt        ss_cold    Budget (σ)
==============================  ========  =========  =================
Offset, worst path σ            5.00 mV   4.85 mV    10 mV
Offset, pooled σ                4.02 mV   3.98 mV    10 mV
Offset, path means              −1.31 to  −1.21 to
                                0.00 mV   0.19 mV
Window width, worst path σ      1.36 ps   2.87 ps    2 ps
Window width, pooled σ          1.34 ps   2.62 ps    2 ps
Window boundary, worst path σ   0.81 ps   1.59 ps    2 ps
Window boundary, pooled σ       0.77 ps   1.50 ps    2 ps
==============================  ========  =========  =================

The comparator offsets meet their budget with half of it to spare at both
corners, and the path means stay within 1.3 mV, so the ±6 mV pattern that
the schematic array showed in three samples is not seen on the extraction.
The window boundaries meet the 2 ps budget. The window widths meet it at tt
and miss it at ss_cold on every path (2.03 to 2.87 ps). The model of the
modulator takes each sample's widths and offsets in model_mismatch, where
the row model_sfdr judges what they cost.
