.. ==============================================================================
.. loop_design.rst : loop filter values from the loop coefficients
.. ==============================================================================

=================
Loop filter values
=================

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
nine times more resistive for the same 1 % error.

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
