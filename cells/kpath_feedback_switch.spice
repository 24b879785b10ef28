* ==============================================================================
* kpath_feedback_switch.spice : window steering and DAC transmission gates
* ==============================================================================

.subckt kpath_feedback_switch outp outn w wb vrefp vrefn dac1p dac1n dac2p dac2n vdd vss

* ------------------------------------------------------------------------------
* Steering
* ------------------------------------------------------------------------------

* The NMOS gates (up, dn) are made from w and the PMOS gates (upb, dnb) from wb,
* each through one gate and one driver, so both halves of every TG switch
* together at the window edges. The decision reaches the PMOS gates one inverter
* later, which only matters for a decision later than the window opening.
* The NAND is sized for the decision edge, so the window of the NMOS gates
* comes out 29 ps longer than the window pulse at ss_cold and 19 ps at tt.

* decision complements
xoutpbn  outpb  outp   vss    vss    sg13_lv_nmos w=6u   l=0.13u ng=2  $ skewed, the falling edge opens the PMOS gates
xoutpbp  outpb  outp   vdd    vdd    sg13_lv_pmos w=1.5u l=0.13u ng=1  $ rises only in reset, small to unload outp
xoutnbn  outnb  outn   vss    vss    sg13_lv_nmos w=6u   l=0.13u ng=2  $ skewed, the falling edge opens the PMOS gates
xoutnbp  outnb  outn   vdd    vdd    sg13_lv_pmos w=1.5u l=0.13u ng=1  $ rises only in reset, small to unload outn

* upb0 = nand(w, outp), up = not upb0
xnandp1  upb0   w      nandp  vss    sg13_lv_nmos w=6u   l=0.13u ng=2  $ late input w next to the output, wide for the decision edge
xnandp2  nandp  outp   vss    vss    sg13_lv_nmos w=6u   l=0.13u ng=2  $ series pair in one diffusion, wide for the decision edge
xnandp3  upb0   w      vdd    vdd    sg13_lv_pmos w=5u   l=0.13u ng=2  $ sets the closing delay
xnandp4  upb0   outp   vdd    vdd    sg13_lv_pmos w=2u   l=0.13u ng=1  $ pulls up only in reset, small to unload outp
xupn     up     upb0   vss    vss    sg13_lv_nmos w=10u  l=0.13u ng=2  $ turns the NMOS gates off
xupp     up     upb0   vdd    vdd    sg13_lv_pmos w=16u  l=0.13u ng=2  $ turns the NMOS gates on, 59 um of gate

* dnb0 = nand(w, outn), dn = not dnb0
xnandn1  dnb0   w      nandn  vss    sg13_lv_nmos w=6u   l=0.13u ng=2  $ late input w next to the output, wide for the decision edge
xnandn2  nandn  outn   vss    vss    sg13_lv_nmos w=6u   l=0.13u ng=2  $ series pair in one diffusion, wide for the decision edge
xnandn3  dnb0   w      vdd    vdd    sg13_lv_pmos w=5u   l=0.13u ng=2  $ sets the closing delay
xnandn4  dnb0   outn   vdd    vdd    sg13_lv_pmos w=2u   l=0.13u ng=1  $ pulls up only in reset, small to unload outn
xdnn     dn     dnb0   vss    vss    sg13_lv_nmos w=10u  l=0.13u ng=2  $ turns the NMOS gates off
xdnp     dn     dnb0   vdd    vdd    sg13_lv_pmos w=16u  l=0.13u ng=2  $ turns the NMOS gates on, 59 um of gate

* up0 = nor(wb, outpb), upb = not up0
xnorp1   up0    wb     vss    vss    sg13_lv_nmos w=4u   l=0.13u ng=2  $ sets the closing delay
xnorp2   up0    outpb  vss    vss    sg13_lv_nmos w=1u   l=0.13u ng=1  $ pulls down only in reset, small to unload outpb
xnorp3   norp   outpb  vdd    vdd    sg13_lv_pmos w=16u  l=0.13u ng=2  $ series pair in one diffusion, wide for the decision edge
xnorp4   up0    wb     norp   vdd    sg13_lv_pmos w=16u  l=0.13u ng=2  $ late input wb next to the output, wide for the decision edge
xupbn    upb    up0    vss    vss    sg13_lv_nmos w=12u  l=0.13u ng=2  $ turns the PMOS gates on, 77 um of gate
xupbp    upb    up0    vdd    vdd    sg13_lv_pmos w=16u  l=0.13u ng=2  $ turns the PMOS gates off

* dn0 = nor(wb, outnb), dnb = not dn0
xnorn1   dn0    wb     vss    vss    sg13_lv_nmos w=4u   l=0.13u ng=2  $ sets the closing delay
xnorn2   dn0    outnb  vss    vss    sg13_lv_nmos w=1u   l=0.13u ng=1  $ pulls down only in reset, small to unload outnb
xnorn3   norn   outnb  vdd    vdd    sg13_lv_pmos w=16u  l=0.13u ng=2  $ series pair in one diffusion, wide for the decision edge
xnorn4   dn0    wb     norn   vdd    sg13_lv_pmos w=16u  l=0.13u ng=2  $ late input wb next to the output, wide for the decision edge
xdnbn    dnb    dn0    vss    vss    sg13_lv_nmos w=12u  l=0.13u ng=2  $ turns the PMOS gates on, 77 um of gate
xdnbp    dnb    dn0    vdd    vdd    sg13_lv_pmos w=16u  l=0.13u ng=2  $ turns the PMOS gates off

* ------------------------------------------------------------------------------
* Transmission gates
* ------------------------------------------------------------------------------

* A TG to vrefn conducts through its NMOS and a TG to vrefp through its PMOS,
* so the other device of each is kept small to save junction capacitance on the
* shared DAC nodes. The DAC node is the drain, the inner diffusion of even ng.

* outp asserted: dac1p, dac2p to vrefn and dac1n, dac2n to vrefp
xtg1pn   dac1p  up     vrefn  vss    sg13_lv_nmos w=48u  l=0.13u ng=8  $ 68 ohm at 0.35 V at ss_cold, under Rd1 1 %
xtg1pp   dac1p  upb    vrefn  vdd    sg13_lv_pmos w=4u   l=0.13u ng=2  $ minor device, off at 0.35 V
xtg1nn   dac1n  up     vrefp  vss    sg13_lv_nmos w=4u   l=0.13u ng=2  $ minor device, off at 0.85 V
xtg1np   dac1n  upb    vrefp  vdd    sg13_lv_pmos w=64u  l=0.13u ng=16 $ 77 ohm at 0.85 V at ss_cold, under Rd1 1 %
xtg2pn   dac2p  up     vrefn  vss    sg13_lv_nmos w=6u   l=0.13u ng=2  $ 640 ohm at 0.35 V at ss_cold, under Rd2 1 %
xtg2pp   dac2p  upb    vrefn  vdd    sg13_lv_pmos w=1u   l=0.13u ng=1  $ minor device, off at 0.35 V
xtg2nn   dac2n  up     vrefp  vss    sg13_lv_nmos w=1u   l=0.13u ng=1  $ minor device, off at 0.85 V
xtg2np   dac2n  upb    vrefp  vdd    sg13_lv_pmos w=8u   l=0.13u ng=2  $ 615 ohm at 0.85 V at ss_cold, under Rd2 1 %

* outn asserted: dac1p, dac2p to vrefp and dac1n, dac2n to vrefn
xtg3pn   dac1p  dn     vrefp  vss    sg13_lv_nmos w=4u   l=0.13u ng=2  $ minor device, off at 0.85 V
xtg3pp   dac1p  dnb    vrefp  vdd    sg13_lv_pmos w=64u  l=0.13u ng=16 $ 77 ohm at 0.85 V at ss_cold, under Rd1 1 %
xtg3nn   dac1n  dn     vrefn  vss    sg13_lv_nmos w=48u  l=0.13u ng=8  $ 68 ohm at 0.35 V at ss_cold, under Rd1 1 %
xtg3np   dac1n  dnb    vrefn  vdd    sg13_lv_pmos w=4u   l=0.13u ng=2  $ minor device, off at 0.35 V
xtg4pn   dac2p  dn     vrefp  vss    sg13_lv_nmos w=1u   l=0.13u ng=1  $ minor device, off at 0.85 V
xtg4pp   dac2p  dnb    vrefp  vdd    sg13_lv_pmos w=8u   l=0.13u ng=2  $ 615 ohm at 0.85 V at ss_cold, under Rd2 1 %
xtg4nn   dac2n  dn     vrefn  vss    sg13_lv_nmos w=6u   l=0.13u ng=2  $ 640 ohm at 0.35 V at ss_cold, under Rd2 1 %
xtg4np   dac2n  dnb    vrefn  vdd    sg13_lv_pmos w=1u   l=0.13u ng=1  $ minor device, off at 0.35 V

.ends kpath_feedback_switch
