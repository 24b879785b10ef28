* ==============================================================================
* kpath_integrator1.spice : first active-RC integrator
* ==============================================================================

* ------------------------------------------------------------------------------
* Passive network
* ------------------------------------------------------------------------------

* Rd1 is one rppd unit of w = 1 um with R = 70.0 + 256.92 ohm/um * l at
* res_typ, so l = (10000 - 70.0) / 256.92 = 38.65 um gives 9999.8 ohm. Rin is
* two units in series (19999.6 ohm), and Rin = 2 Rd1 holds at every corner.
* C1 = 1.5 fF/um2 * 22.77^2 + 0.04 fF/um * 4 * 22.77 = 781.35 fF (781.25 fF
* wanted).

.subckt kpath_integrator1_network vinp vinn dacp dacn x y outp outn vcm vdd vss

* input resistors
xrin1p vinp  rinp  vss rppd w=1u l=38.65u                     $ one Rd1 unit, half of Rin
xrin2p rinp  tgp   vss rppd w=1u l=38.65u                     $ one Rd1 unit, half of Rin
xrin1n vinn  rinn  vss rppd w=1u l=38.65u                     $ one Rd1 unit, half of Rin
xrin2n rinn  tgn   vss rppd w=1u l=38.65u                     $ one Rd1 unit, half of Rin

* dummy transmission gates
* The PMOS wells sit at vcm, so the devices have no body effect at the
* summing node. At ss_cold the NMOS halves are nearly off and the PMOS
* carries the conduction, which is steep in voltage there (about twice the
* resistance 50 mV lower).
xtgpn  tgp   vdd   x     vss sg13_lv_nmos w=36u  l=0.13u ng=6   $ minor at ss_cold, halves the resistance at tt
xtgpp  tgp   vss   x     vcm sg13_lv_pmos w=144u l=0.13u ng=24  $ 140 to 170 ohm at ss_cold, under 0.8 % of Rin
xtgnn  tgn   vdd   y     vss sg13_lv_nmos w=36u  l=0.13u ng=6   $ minor at ss_cold, halves the resistance at tt
xtgnp  tgn   vss   y     vcm sg13_lv_pmos w=144u l=0.13u ng=24  $ 140 to 170 ohm at ss_cold, under 0.8 % of Rin

* DAC resistors
xrd1p  dacp  x     vss rppd w=1u l=38.65u                     $ Rd1 unit, matched to Rin
xrd1n  dacn  y     vss rppd w=1u l=38.65u                     $ Rd1 unit, matched to Rin

* integrating capacitors, top plate on the summing node
xc1p   x     outn  cap_cmim w=22.77u l=22.77u                 $ 781.35 fF
xc1n   y     outp  cap_cmim w=22.77u l=22.77u                 $ 781.35 fF

* summing node wiring, about 25 um of Metal2 at 0.2 fF/um
cwxp   x     vss   5f
cwxn   y     vss   5f

.ends kpath_integrator1_network

* ------------------------------------------------------------------------------
* Integrator
* ------------------------------------------------------------------------------

.subckt kpath_integrator1 vinp vinn dacp dacn outp outn vcm ibias en vdd vss
xnetwork vinp vinn dacp dacn x y outp outn vcm vdd vss kpath_integrator1_network
xota     x y outp outn vcm ibias vdd vss kpath_ota

* reset while the modulator is disabled
* With en low no feedback flows, so the input would drive both outputs to the
* rails and the loop would start from saturation. A TG across C1
* holds each output at its summing node until en rises. At ss_cold the NMOS
* barely conducts near VCM, so the PMOS carries the reset. Its well stays at
* VDD because the outputs may swing past VCM by more than a junction drop.
* Each TG puts 20 fF on its summing node when off.
xrstin  enb    en     vss    vss  sg13_lv_nmos w=1u   l=0.13u ng=1  $ local enable inverter
xrstip  enb    en     vdd    vdd  sg13_lv_pmos w=2u   l=0.13u ng=1  $ local enable inverter
xrstpn  x      enb    outn   vss  sg13_lv_nmos w=8u   l=0.13u ng=2  $ low half of the range
xrstpp  x      en     outn   vdd  sg13_lv_pmos w=24u  l=0.13u ng=4  $ 2.8 kohm at 0.6 V, at most 5.9 kohm at ss_cold
xrstnn  y      enb    outp   vss  sg13_lv_nmos w=8u   l=0.13u ng=2  $ low half of the range
xrstnp  y      en     outp   vdd  sg13_lv_pmos w=24u  l=0.13u ng=4  $ 2.8 kohm at 0.6 V, at most 5.9 kohm at ss_cold
.ends kpath_integrator1
