* ==============================================================================
* kpath_bias.spice : bias current distribution to both OTAs
* ==============================================================================

.subckt kpath_bias ibias ibias1 ibias2 vdd vss

* reference
* xmn1 works at 0.5 V to 0.86 V of drain-source voltage against 0.3 V to 0.4 V
* on the diode, which adds 10 % to 20 % in this short-channel process, so it
* is drawn 12 % narrower to centre the outputs on 10 uA at tt.
xmn0   ibias  ibias vss  vss sg13_lv_nmos w=4u   l=1u ng=1   $ long device for mirror matching
xmn1   pb     ibias vss  vss sg13_lv_nmos w=3.5u l=1u ng=1   $ 10 uA into the PMOS diode at tt

* PMOS mirror
xmp0   pb     pb    vdd  vdd sg13_lv_pmos w=16u  l=2u ng=2   $ long, output resistance against the 0.35 V VDS offset
xmp1   ibias1 pb    vdd  vdd sg13_lv_pmos w=16u  l=2u ng=2   $ 10 uA to the first OTA
xmp2   ibias2 pb    vdd  vdd sg13_lv_pmos w=16u  l=2u ng=2   $ 10 uA to the second OTA

.ends kpath_bias
