* ==============================================================================
* kpath_ota.spice : two-stage Miller OTA with CMFB
* ==============================================================================

* The OTA is split into its amplifier and its CMFB so that the loop benches can
* open both loops at one point between them. kpath_ota joins the two halves.

* ------------------------------------------------------------------------------
* Amplifier: cascoded NMOS pair, PMOS common-source output stage
* ------------------------------------------------------------------------------

.subckt kpath_ota_amplifier inp inn outp outn vcm cmctl ibias vdd vss params: rc_length=11.4u

* bias
xmb0  ibias ibias vss   vss sg13_lv_nmos w=6u   l=0.5u  ng=1   $ 10 uA reference, one mirror unit
xmb1  vpb   ibias vss   vss sg13_lv_nmos w=6u   l=0.5u  ng=1   $ one unit into the PMOS bias diode
xmb2  vpb   vpb   vdd   vdd sg13_lv_pmos w=4u   l=0.5u  ng=1   $ PMOS bias diode
xmb3  vnb   vpb   vdd   vdd sg13_lv_pmos w=10u  l=0.5u  ng=2   $ 2.5x into the output-sink diode
xmb4  vnb   vnb   vss   vss sg13_lv_nmos w=2.5u l=0.26u ng=1   $ one finger of the output sink

* cascode bias
* The diode sits on a replica of the tail node, so vbc follows the pair
* source and the pair keeps about 0.15 V of drain-source voltage at ss_cold.
* Its current stays out of the real tail, which keeps the CMFB replica
* balanced.
xmr   vdd   vcm   rtail vss sg13_lv_nmos w=6u   l=0.35u ng=2   $ half of one input device
xmrs  rtail ibias vss   vss sg13_lv_nmos w=12u  l=0.5u  ng=2   $ two mirror units
xmb5  vbc   vpb   vdd   vdd sg13_lv_pmos w=4u   l=0.5u  ng=1   $ 10 uA into the cascode bias diode
xmcb  vbc   vbc   rtail vss sg13_lv_nmos w=1u   l=0.13u ng=1   $ about 10x the cascode density

* first stage
xm0   tail  ibias vss   vss sg13_lv_nmos w=36u  l=0.5u  ng=6   $ six units, 45 uA at ss_cold with 0.14 V across it
xm1p  d1p   inp   tail  vss sg13_lv_nmos w=12u  l=0.35u ng=4   $ lower threshold than 0.13 um, VGS 0.46 V at ss_cold
xm1n  d1n   inn   tail  vss sg13_lv_nmos w=12u  l=0.35u ng=4   $ matches xm1p
xm2p  o1p   vbc   d1p   vss sg13_lv_nmos w=24u  l=0.13u ng=8   $ cascode for first-stage gain
xm2n  o1n   vbc   d1n   vss sg13_lv_nmos w=24u  l=0.13u ng=8   $ matches xm2p
xm3p  o1p   cmctl vdd   vdd sg13_lv_pmos w=8u   l=0.35u ng=2   $ load, its current set by the CMFB
xm3n  o1n   cmctl vdd   vdd sg13_lv_pmos w=8u   l=0.35u ng=2   $ matches xm3p

* second stage
xm5p  outp  o1p   vdd   vdd sg13_lv_pmos w=48u  l=0.13u ng=12  $ 4.4 mS driver
xm5n  outn  o1n   vdd   vdd sg13_lv_pmos w=48u  l=0.13u ng=12  $ matches xm5p
xm7p  outp  vnb   vss   vss sg13_lv_nmos w=30u  l=0.26u ng=12  $ 410 uA sink at tt
xm7n  outn  vnb   vss   vss sg13_lv_nmos w=30u  l=0.26u ng=12  $ matches xm7p

* compensation
* Rc is well above 1/gm of the driver, so the zero sits in the left half plane
* near the crossover and adds phase lead. The first integrator takes 3.0 kohm
* (l = 11.4 um). The second takes 6.0 kohm (l = 23.08 um), because the
* array's long input lines on its outputs lower the second pole, and a larger
* Rc on the first integrator's higher feedback factor lifts its crossover
* past that pole.
xrcp  o1p   ccp   vss rppd w=1u l={rc_length}                 $ 70 ohm + 256.92 ohm/um * l
xrcn  o1n   ccn   vss rppd w=1u l={rc_length}                 $ 70 ohm + 256.92 ohm/um * l
xccp  ccp   outp  cap_cmim w=6.78u l=6.78u                    $ 70 fF
xccn  ccn   outn  cap_cmim w=6.78u l=6.78u                    $ 70 fF

.ends kpath_ota_amplifier

* ------------------------------------------------------------------------------
* Common-mode feedback: resistive sense, error amplifier onto the loads
* ------------------------------------------------------------------------------

.subckt kpath_ota_cmfb outp outn vcm cmctl ibias vdd vss

* sense
xrsp  outp  sense vss rppd w=0.5u l=196.65u                   $ 100 kohm
xrsn  outn  sense vss rppd w=0.5u l=196.65u                   $ 100 kohm
xcsp  outp  sense cap_cmim w=6.27u l=6.27u                    $ 60 fF, keeps the sense doublet shallow
xcsn  outn  sense cap_cmim w=6.27u l=6.27u                    $ 60 fF

* error amplifier
* The error amplifier is a full-scale copy of the first stage. At sense = vcm
* each half carries exactly the current that one first-stage load needs, so
* the output common mode has no systematic offset.
xm11a ctaila ibias vss  vss sg13_lv_nmos w=18u  l=0.5u  ng=3   $ half of the tail copy
xm11b ctailb ibias vss  vss sg13_lv_nmos w=18u  l=0.5u  ng=3   $ half of the tail copy
xm9   cmctl sense ctaila vss sg13_lv_nmos w=12u l=0.35u ng=4   $ copy of an input device
xm10  cref  vcm   ctailb vss sg13_lv_nmos w=12u l=0.35u ng=4   $ copy of an input device
xrdeg ctaila ctailb vss rppd w=1u l=15.3u                     $ 4 kohm, halves the CM loop gain
xm12  cmctl cmctl vdd   vdd sg13_lv_pmos w=8u   l=0.35u ng=2   $ copy of a load
xm13  cref  cref  vdd   vdd sg13_lv_pmos w=8u   l=0.35u ng=2   $ copy of a load

.ends kpath_ota_cmfb

* ------------------------------------------------------------------------------
* OTA
* ------------------------------------------------------------------------------

.subckt kpath_ota inp inn outp outn vcm ibias vdd vss params: rc_length=11.4u
xamplifier inp inn outp outn vcm cmctl ibias vdd vss kpath_ota_amplifier rc_length={rc_length}
xcmfb      outp outn vcm cmctl ibias vdd vss kpath_ota_cmfb
.ends kpath_ota
