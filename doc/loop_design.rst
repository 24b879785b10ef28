.. ==============================================================================
.. loop_design.rst : loop filter values from the loop coefficients
.. ==============================================================================

==================
Loop filter values
==================

1. Loop
=======

The loop feeds the decision d = ±1 back through three paths to the comparator
input: double integration through both integrators (k2 = 0.2165 per Ts²),
single integration (k1 = 0.775 per Ts) and a proportional step across Rz
(k0 = 0.360). The feedback of the decision made at n·Ts flows from
(n + 0.5)·Ts to (n + 1.5)·Ts, with Ts = 3.125 ns. This set gives the noise
transfer function (1 − z⁻¹)² / (1 − 1.225 z⁻¹ + 0.4415 z⁻²), with both zeros at
DC.

Both integrator outputs are scaled to 0.2 V differential per unit. A unit of
the first integrator is one slot of full-scale input, and a unit at the
comparator is one unit of k0, k1 and k2.

2. Arithmetic
=============

Each reference sits 0.25 V from VCM, and full scale is 1.0 V differential, so
Rin = 2·Rd1 balances a full-scale input against the DAC. The first
integrator's gain per unit slot sets C1, and the other values follow from the
three coefficients.

The values below are derived as shown and are printed by
``python3 scripts/loop_design.py``, which also recomputes k0, k1 and k2 from
them.

==========  ===========================================  ===============
Element     Arithmetic                                   Value
==========  ===========================================  ===============
Rin         chosen for noise (24·kT·Rin in the budget)   20.0 kΩ
Rd1         Rin / 2                                      10.0 kΩ
C1          2 · (0.25 V / Rd1) · Ts / 0.2 V              781.25 fF
R2          chosen, 7.5 µA at the largest state          20.0 kΩ
C2          Ts / (k2 · R2)                               721.7 fF
Rz / Rd2    k0 · 0.2 V / (2 · 0.25 V)                    0.144
Rd2         root of 0.2·0.144/R2 · Rd2² − k1·0.2 · Rd2   91.14 kΩ
            + 0.5 V · Ts / C2 = 0
Rz          0.144 · Rd2                                  13.12 kΩ
==========  ===========================================  ===============

The quadratic for Rd2 has two roots, 91.14 kΩ and 16.50 kΩ. The larger one is
used, because the DAC2 current is then small and the DAC2 switches may be
nine times more resistive for the same 1 % error. These are the values of the
ideal loop. The circuit uses the compensated values of section 4.

With these values the ideal loop of the script reaches 0.25 V differential
at the first integrator and 0.34 V at the comparator input for a −6 dBFS sine,
and 0.30 V and 0.39 V at −2 dBFS, which keeps every output within ±0.2 V of
VCM on each side.

3. No resonator
===============

The resonator resistor Rg, which would move the NTF zeros to 1.44 MHz for
about 4 dB more quantisation SNR, is not used. It gives the loop a finite DC
gain, and a DC input near zero then leaves the loop in its +1, −1 limit cycle.
``python3 scripts/loop_design.py --dead-zone`` runs the ideal loop for DC
inputs in steps of 0.02 % of full scale. With Rg (Rin/Rg = 0.0185) every input
up to 0.06 % of full scale (0.6 mV) gives a density of exactly zero over
32768 slots. Without Rg no step does. A dead zone near zero is the defect
the converter is meant to remove, so the 4 dB are given up. The quantisation
SNR of this NTF is about 66 dB at −6 dBFS, as the behavioural runs in the
architecture document (section 3) report.

4. Loop lags
============

The first transistor loop did not behave like the ideal loop. At +0.5 of full
scale and tt its bits ran in bursts with runs of eight, and the first
integrator spanned 0.78 V differential against 0.40 V. The cause is the delay
of the proportional step. It passes through Rz in parallel with Cz, which
delays it by Rz·Cz (0.26 ns), and then through the closed OTA2 loop (unity
loop gain at 292 MHz, 67° of margin, with the array as load). At the next
decision, half a slot after the window opens, only about two thirds of k0 has
arrived. The OTA bandwidths alone do not explain the bursts. A loop model with
the measured crossovers and margins and no Rz·Cz delay keeps runs of four.

``scripts/loop_design.py`` models each integrator as its ideal output times
T/(1 + T), where T has the measured crossover and a second pole set by the
measured margin, and delays the step across Rz by Rz·Cz. The function
``compensate()`` then fits k0, k1 and k2 so that the comparator input at the
first fourteen decisions after one feedback pulse matches the impulse response
of the NTF's loop filter, K2·n + K1 − K2. Rd2 is held at 70 kΩ, where the
array's DAC2 gates stay below 1 % of it at ss_cold, and R2, C2 and Rz follow.
Two passes of fitting and remeasuring the loop gave the circuit's values below.

==========  ==================  ===============
Element     Ideal loop          Circuit
==========  ==================  ===============
k0, k1, k2  0.360 0.775 0.2165  0.621 0.822 0.218
R2          20.0 kΩ             29.21 kΩ
C2          721.7 fF            491.1 fF
Rd2         91.14 kΩ            70.00 kΩ
Rz          13.12 kΩ            17.39 kΩ
Cz          20 fF               15 fF
==========  ==================  ===============

Rc of OTA2 was later raised from 3 kΩ to 6 kΩ for the drawn array's load. With
the extracted array the loops cross at 440 MHz (63°) and 328 MHz (62°) at tt,
and ``compensate()`` at these lags gives k0 = 0.602, 3 % below the circuit's
value, which is within the model's accuracy. The fit moves little with the
lags (k0 from 0.60 to 0.64 for OTA2 crossovers of 290 to 345 MHz). The
table below is printed by ``python3 scripts/loop_design.py --lags`` (model)
and compares it with transistor runs (schematic, the modulator deck of commit
0bf74ce cut to 260 to 300 ns and run with ``set xtrtol=7`` by ``signoff sim``,
bits after 150 ns). The runs are at tt unless named.

=====================  =====  =================================  ===========  ========
Loop                   Input  Bits                               Longest run  INT1 span
=====================  =====  =================================  ===========  ========
ideal (model)          +0.5   011101111011011110110111101101111  4            0.400 V
lags, first values     −0.5   001000010010000100100001001000100  7            0.686 V
lags, circuit values   +0.5   011101110111011101110111011101110  4            0.386 V
first cut (schematic)  +0.5   110111011101110111011101110011111  8            0.774 V
circuit (schematic)    +0.5   101110111101101110111101101111011  4            0.397 V
circuit (schematic)    0      110010101011001010110010101011001  2            0.393 V
circuit (schematic)    −0.5   010001000010010001000010010000100  4            0.397 V
ss_cold (schematic)    +0.5   111101110110111101110111011011110  4            0.489 V
ff_hot (schematic)     +0.5   011110110111101101111011011110111  4            0.474 V
=====================  =====  =================================  ===========  ========

At zero input the transistors sit in the limit cycle that the ideal loop
gives for an input of 0.1 % of full scale (runs of two, 0.48 to 0.50 V span),
which their offsets explain. The model gives 65.4 dB of SQNR at −6 dBFS for
the ideal loop, 62.1 dB with the lags and the first values, and 68.1 dB with
the lags and the circuit's values (2^14 slots, lags of the extracted array).

5. Density window and run length
================================

The modulator bench reads its density through a sinc3 window of three 24-bit
boxcars (70 bits), which opens with the first decision after the start-up
figure. The figure ends no earlier than the strobe of the loop's first
decision, 2.5 slots after it, so the window starts with the loop's fourth
decision. ``python3 scripts/loop_design.py --window`` (model, no circuit run,
commit 00a2c65) gives the worst DC error of such windows: on the ideal loop
over 97 DC inputs from −0.6 to 0.6 of full scale and window starts five slots
apart, and on the circuit's coefficients with the lags, from the loop's start
out of reset, over 49 inputs and the eight window starts that follow each
guard. Guard 0 holds the starts from the loop's first to its eighth decision.

=====================  ================  ============================
Window                 Loop              Worst error, % of full scale
=====================  ================  ============================
three 16-bit boxcars   ideal             1.084
three 24-bit boxcars   ideal             0.454
three 32-bit boxcars   ideal             0.212
three 40-bit boxcars   ideal             0.125
three 48-bit boxcars   ideal             0.065
two 40-bit boxcars     ideal             0.250
two 64-bit boxcars     ideal             0.127
70 bits, guard 0       lags, circuit     0.365
70 bits, guard 8       lags, circuit     0.379
70 bits, guard 32      lags, circuit     0.347
70 bits, guard 256     lags, circuit     0.292
=====================  ================  ============================

The start out of reset adds nothing that the window's own error does not
already hold (0.29 to 0.38 % for every guard from 0 to 256 slots), so the
window has no guard after the start-up figure. The window itself cannot be
shortened: its 70 bits read DC to within a third of the 1.5 % row, and a
tenth of the row (0.15 %) needs about 118 bits (three 40-bit boxcars), which
would lengthen the run by 150 ns.

The transistor runs give the table below, with the window at the start-up
figure and eight slots later, both read from the same runs of the modulator
with the extracted array. The tt rows come from ``signoff sim
signoff/kpath.toml modulator --corner tt --at xin=X --samples 0`` (commit
178952b, 320 ns). The other rows come from the decks that ``signoff sim
signoff/kpath.toml modulator --corner C --at xin=0.0`` wrote at commit
00a2c65 (``--samples 0``, and ``--samples 2`` for mismatch sample 1), run by
hand to 320 ns.

==========================  =====  ========  ================
Corner                      Input  No guard  Guard of 8 slots
==========================  =====  ========  ================
tt                          −0.5   0.043 %   0.000 %
tt                          0      0.000 %   0.029 %
tt                          +0.5   0.231 %   0.318 %
ss_cold                     0      0.000 %   0.304 %
ff_hot                      0      0.014 %   0.072 %
ss_cold, mismatch sample 1  0      1.374 %   0.738 %
==========================  =====  ========  ================

Neither window reads closer than the other. With mismatch at ss_cold the
circuit's window error is more than twice the model's. Sample 1 run to 700 ns
reads from −1.37 to +0.35 % of full scale over its 139 window starts, about a
mean of −0.61 %, and returns to −1.23 % some 70 slots after the start-up
figure, so the reading of the unguarded window is not a start-up effect.

The modulator bench therefore runs 290 ns. At tt the supply edge ends at
10 ns, the enable rises at 39.1 ns, the start-up figure ends at 49.7 ns, the
window's first decision falls at 51.3 ns and the strobe of its last at
274.7 ns, which leaves 15 ns (about five slots) for a slower start. The last
strobe falls at 275.0 ns at ss_cold, with and without mismatch sample 1, and
at 274.5 ns at ff_hot (zero input, commit 00a2c65). A run that cannot hold
the window fails. Up to its end the 290 ns run repeats the 320 ns run point
for point. At tt the
three inputs gave the same time points, bits and waveforms, in 55,099 to
55,530 Newton iterations and 13,224 to 13,308 time points against 61,235 to
61,731 and 14,669 to 14,770 (commit 00a2c65 against 178952b).

6. Second integrator over the corners
=====================================

The coefficients k0, k1 and k2 were fitted to OTA2's lag at tt (section 4),
while its loop crossover moves with process, supply, temperature and the
passives. Both loop benches were run on commit 24ae00f at the three corners
of the limits file with ``signoff sim signoff/kpath.toml integrator2_loop
--corner C`` (and integrator1_loop), and at the crossings of doc/corners.rst
section 4 and at sf and fs with ``signoff sim corners/crossings.toml BENCH
--corner C``. These are schematic OTAs with the extracted array as load. The
table below gives each differential loop's crossover, phase margin and loaded
DC gain, the k0 that ``compensate()`` fits to that corner's lags
(``python3 scripts/loop_design.py --corners``, ideal loop with the lags), and
the model's SFDR and SNDR at −6 dBFS with that OTA2 crossover and every other
parameter of ss_cold (mean of seeds 1 to 5, method below).

===============  =======  =======  =======  =======  =======  =======  ======  ========  =======
Corner           OTA1     OTA1     OTA1     OTA2     OTA2     OTA2     k0      Model     Model
                 (MHz)    (°)      (dB)     (MHz)    (°)      (dB)     fitted  SFDR      SNDR
                                                                               (dBc)     (dB)
===============  =======  =======  =======  =======  =======  =======  ======  ========  =======
tt               440.0    62.8     54.8     328.8    62.9     55.0     0.602   74.4      52.1
ss_cold          436.7    65.2     56.8     310.5    65.5     57.0     0.618   73.9      52.0
ff_hot           437.1    62.2     53.0     336.6    60.1     53.0     0.593   74.6      52.5
slow_cold        430.4    62.9     56.8     311.7    60.9     57.0     0.615   74.2      52.1
fast_hot_low     394.1    62.2     50.2     303.6    59.0     50.4     0.629   73.7      52.2
ss_rc_fast_cold  427.6    60.5     56.7     318.2    55.9     57.0     0.609   74.6      52.3
ss_rc_fast_hot   336.6    63.4     51.1     262.7    59.5     51.4     0.692   65.8      51.6
ff_rc_slow_cold  615.3    60.2     56.7     434.2    65.5     56.9     0.542   66.2      51.8
ff_rc_slow_hot   453.3    66.7     53.0     332.1    70.0     53.0     0.607   74.6      52.1
sf               425.8    63.2     55.0     320.9    63.6     55.2     0.611   74.9      52.5
fs               457.8    62.2     54.7     338.0    62.3     54.9     0.592   73.7      51.9
===============  =======  =======  =======  =======  =======  =======  ======  ========  =======

At the three corners OTA2 crosses at 310.5 to 336.6 MHz with 53.0 to 57.0 dB
of DC gain, so the 220 MHz and 41 dB that design review D2 read at ss_cold
belong to an earlier OTA. The crossings spread it from 262.7 MHz
(ss_rc_fast_hot) to 434.2 MHz (ff_rc_slow_cold), and OTA1 moves in the same
way. OTA2's margin at ss_rc_fast_cold is 55.9° against the 55° row. The
table in doc/corners.rst section 4 gave 62.3° there for the netlists of
commit 0bf74ce, before Rc of OTA2 was raised to 6 kΩ and the array was
redrawn. Every loop row is met at every corner. Both ff_hot loops found their
operating point by dynamic gmin stepping in these runs. The circuit's k0 of
0.621 lies nearest the ss_cold fit. In the ideal loop with each corner's
lags, the circuit's coefficients give 66.0 to 66.4 dB of SQNR at −6 dBFS at
the three corners, and each corner's own fit 1.3 to 2.5 dB more.

The model figures come from one run of the model bench at ss_cold
(``signoff sim signoff/kpath.toml model --corner ss_cold``, commit 24ae00f,
no mismatch), which read fc2 = 313.2 MHz on the bench's coarser frequency
grid, gain2 = 709 and 52.1 dB of SNDR at −6 dBFS. The model was then rerun on
that log with fc2 alone changed, ``python3 scripts/model_study.py LOG --sfdr
fc2=F seed=N`` for seeds 1 to 5. The SFDR moves by up to 4.3 dB from seed to
seed, so the table below gives the mean and the lowest of the five.

=============  ==========  ============  ==========
OTA2 (MHz)     SFDR mean   SFDR lowest   SNDR mean
               (dBc)       (dBc)         (dB)
=============  ==========  ============  ==========
150            64.5        63.5          51.4
200            60.6        60.1          51.5
250            64.3        63.9          51.5
275            68.2        66.9          51.6
285            70.9        69.5          51.6
290            70.8        69.4          51.8
295            72.8        71.1          52.0
300            72.6        71.7          51.8
313.2 (run)    74.7        73.8          51.8
330            74.5        73.5          51.9
350            73.5        72.2          51.7
375            72.5        70.8          52.2
385            71.3        69.8          52.1
400            68.5        66.1          51.9
=============  ==========  ============  ==========

The SFDR is highest, 73.7 to 74.9 dBc, from 304 to 338 MHz, around the tt
crossover to which the coefficients were fitted. It falls on both sides,
because another lag leaves the pulse response off the NTF's. The mean falls
to 71 dBc between 290 and 295 MHz, and from 295 to 350 MHz every seed reads
at least 71.1 dBc. A project
row on OTA2's crossover therefore needs at least 295 MHz at every corner. The
model also falls to about 71 dBc between 375 and 385 MHz, but the ideal loop
of ``loop_design.py --corners``, whose lag carries the second pole, reads
66.9 dB of SQNR at 400 MHz against 66.4 dB at 330 MHz, so that upper edge
rests on the model's single-pole lag alone. The SNDR stays at 51.0 to 52.5 dB
over the whole range, because at ss_cold it is set by the late windows
(kpath:spec:model_peak_sndr in signoff/pending) and not by OTA2. With one
other parameter changed instead, at the same seeds, gain2 at the 560 of tt
(55.0 dB) gives 74.4 dBc and fc1 at 440 MHz 75.2 dBc, both within the seed
spread of the run's 74.7 dBc.

The three corners lie inside the 295 MHz limit with 15 MHz to spare at
ss_cold, so OTA2 does not set model_sfdr there. Two crossings fall outside,
ss_rc_fast_hot at 262.7 MHz and ff_rc_slow_cold at 434.2 MHz. Their model
rows above keep the ss_cold passives, so they give the cost of OTA2's lag
alone and not the SFDR at those crossings. Temperature makes most of that
spread. From −40 °C to 105 °C at the same process, supply and passives,
OTA2's crossover falls by 17 % (ss_rc_fast_cold to ss_rc_fast_hot) and by
24 % (ff_rc_slow_cold to ff_rc_slow_hot), while the passives' corners move it
by 3 % at most (ss_cold, slow_cold and ss_rc_fast_cold). A bias for OTA2
alone whose gm holds over temperature, such as a constant-gm reference on an
rppd resistor, fits these figures. It is not built, and the OTA and bias
cells are unchanged.
