* ==============================================================================
* kpath_integrator2.spice : second active-RC integrator with Rz
* ==============================================================================

* ------------------------------------------------------------------------------
* Passive network
* ------------------------------------------------------------------------------

* rppd of w = 0.5 um has R = 140.0 + 507.81 ohm/um * l at res_typ:
*   R2   l = (20000 - 140.0) / 507.81 =  39.11 um   20000.1 ohm
*   Rz   l = (13120 - 140.0) / 507.81 =  25.56 um   13119.8 ohm
*   Rd2  l = (91140 - 140.0) / 507.81 = 179.20 um   91140.0 ohm
* The narrow body keeps the resistor capacitance off the summing node.
* C2 = 1.5 fF/um2 * 21.88^2 + 0.04 fF/um * 4 * 21.88 = 721.60 fF (721.7 fF
* wanted), Cz = 1.5 fF/um2 * 3.62^2 + 0.04 fF/um * 4 * 3.62 = 20.24 fF.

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
xr2p   tgp   x     vss rppd w=0.5u l=39.11u                   $ R2
xr2n   tgn   y     vss rppd w=0.5u l=39.11u                   $ R2

* DAC resistors
xrd2p  dacp  x     vss rppd w=0.5u l=179.2u                   $ Rd2
xrd2n  dacn  y     vss rppd w=0.5u l=179.2u                   $ Rd2

* Rz in series with C2, top plate on the resistor side
xrzp   x     zp    vss rppd w=0.5u l=25.56u                   $ Rz
xrzn   y     zn    vss rppd w=0.5u l=25.56u                   $ Rz
xc2p   zp    outn  cap_cmim w=21.88u l=21.88u                 $ 721.60 fF
xc2n   zn    outp  cap_cmim w=21.88u l=21.88u                 $ 721.60 fF

* lead capacitors across Rz
* Rz with the 40 fF on the summing node puts a pole near 550 MHz into the
* loop. Cz cancels most of it and delays the proportional step by
* Rz Cz = 0.26 ns, under a tenth of a slot.
xczp   x     zp    cap_cmim w=3.62u l=3.62u                   $ 20 fF, partial cancellation
xczn   y     zn    cap_cmim w=3.62u l=3.62u                   $ 20 fF, partial cancellation

* summing node wiring, about 25 um of Metal2 at 0.2 fF/um
cwxp   x     vss   5f
cwxn   y     vss   5f

.ends kpath_integrator2_network

* ------------------------------------------------------------------------------
* Integrator
* ------------------------------------------------------------------------------

.subckt kpath_integrator2 vinp vinn dacp dacn outp outn vcm ibias en vdd vss
xnetwork vinp vinn dacp dacn x y outp outn vdd vss kpath_integrator2_network
xota     x y outp outn vcm ibias vdd vss kpath_ota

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
