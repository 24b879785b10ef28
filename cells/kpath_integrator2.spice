* ==============================================================================
* kpath_integrator2.spice : second active-RC integrator with Rz
* ==============================================================================

* ------------------------------------------------------------------------------
* Passive network
* ------------------------------------------------------------------------------

* rppd of w = 0.5 um has R = 140.0 + 507.81 ohm/um * l at res_typ:
*   R2   l = (29211 - 140.0) / 507.81 =  57.25 um   29212 ohm
*   Rz   l = (17386 - 140.0) / 507.81 =  33.96 um   17385 ohm
*   Rd2  l = (70000 - 140.0) / 507.81 = 137.57 um   69998 ohm
* The narrow body keeps the resistor capacitance off the summing node.
* C2 = 1.5 fF/um2 * 18.04^2 + 0.04 fF/um * 4 * 18.04 = 491.05 fF (491.16 fF
* wanted), Cz = 1.5 fF/um2 * 3.11^2 + 0.04 fF/um * 4 * 3.11 = 15.01 fF.
*
* The values give k0 = 0.621, k1 = 0.822 and k2 = 0.218 instead of the NTF's
* 0.360, 0.775 and 0.2165. The larger k0 makes up for the proportional step
* that Rz Cz and both OTA loops delay, so that the comparator sees the NTF's
* pulse response at its decisions (scripts/loop_design.py --lags).

.subckt kpath_integrator2_network vinp vinn dacp dacn x y outp outn vdd vss

* dummy transmission gates
* These gates sit at the far end of R2, as the feedback gates sit at the far
* end of Rd2. A gate of 1 % at ss_cold carries over 200 fF, which on the
* summing node with Rz would put a pole below 100 MHz into the loop. Here
* they see the swing of the first integrator, and at ss_cold their resistance
* peaks near 0.5 V, which the sizes cover.
xtgpn  vinp  vdd   tgp   vss  sg13_lv_nmos w=100u l=0.13u ng=16  $ carries the low half of the swing
xtgpp  vinp  vss   tgp   vinp sg13_lv_pmos w=200u l=0.13u ng=32  $ at most 195 ohm from 0.35 V to 0.85 V at ss_cold
xtgnn  vinn  vdd   tgn   vss  sg13_lv_nmos w=100u l=0.13u ng=16  $ carries the low half of the swing
xtgnp  vinn  vss   tgn   vinn sg13_lv_pmos w=200u l=0.13u ng=32  $ at most 195 ohm from 0.35 V to 0.85 V at ss_cold

* forward resistors
xr2p   tgp   x     vss rppd w=0.5u l=57.25u                   $ R2
xr2n   tgn   y     vss rppd w=0.5u l=57.25u                   $ R2

* DAC resistors
xrd2p  dacp  x     vss rppd w=0.5u l=137.57u                  $ Rd2, the array's DAC2 gates stay under 1 %
xrd2n  dacn  y     vss rppd w=0.5u l=137.57u                  $ Rd2, the array's DAC2 gates stay under 1 %

* Rz in series with C2, top plate on the resistor side
xrzp   x     zp    vss rppd w=0.5u l=33.96u                   $ Rz
xrzn   y     zn    vss rppd w=0.5u l=33.96u                   $ Rz
xc2p   zp    outn  cap_cmim w=18.04u l=18.04u                 $ 491.05 fF
xc2n   zn    outp  cap_cmim w=18.04u l=18.04u                 $ 491.05 fF

* lead capacitors across Rz
* Rz with the 40 fF on the summing node puts a pole near 550 MHz into the
* OTA loop, and Cz cancels part of it. Cz also delays the proportional step
* by Rz Cz = 0.26 ns, which k0 makes up for, so it is kept no larger.
xczp   x     zp    cap_cmim w=3.11u l=3.11u                   $ 15 fF, partial cancellation
xczn   y     zn    cap_cmim w=3.11u l=3.11u                   $ 15 fF, partial cancellation

* summing node wiring, about 25 um of Metal2 at 0.2 fF/um
cwxp   x     vss   5f
cwxn   y     vss   5f

.ends kpath_integrator2_network

* ------------------------------------------------------------------------------
* Integrator
* ------------------------------------------------------------------------------

.subckt kpath_integrator2 vinp vinn dacp dacn outp outn vcm ibias en vdd vss
xnetwork vinp vinn dacp dacn x y outp outn vdd vss kpath_integrator2_network
xota     x y outp outn vcm ibias vdd vss kpath_ota rc_length=23.08u

* reset while the modulator is disabled
* With en low no feedback flows, so the input would drive both outputs to the
* rails and the loop would start from saturation. A small TG across Rz and C2
* holds each output at its summing node until en rises. It stays small,
* because every 10 fF on the summing node moves the gain ratio by about
* -0.4 % (tt), and the first integrator's reset keeps this input near zero.
xrstin  enb    en     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1  $ local enable inverter
xrstip  enb    en     vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1  $ local enable inverter
xrstpn  x      enb    outn   vss  sg13_lv_nmos w=1u   l=0.13u ng=1  $ 2 fF with its PMOS on the summing node
xrstpp  x      en     outn   vdd  sg13_lv_pmos w=2u   l=0.13u ng=1  $ 3 to 6 kohm at tt, tens of kohm at ss_cold
xrstnn  y      enb    outp   vss  sg13_lv_nmos w=1u   l=0.13u ng=1  $ 2 fF with its PMOS on the summing node
xrstnp  y      en     outp   vdd  sg13_lv_pmos w=2u   l=0.13u ng=1  $ 3 to 6 kohm at tt, tens of kohm at ss_cold
.ends kpath_integrator2
