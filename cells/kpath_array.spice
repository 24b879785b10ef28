* ==============================================================================
* kpath_array.spice : eight comparator and feedback switch units
* ==============================================================================

* ------------------------------------------------------------------------------
* Dummy unit
* ------------------------------------------------------------------------------

* One dummy unit closes each end of the row. It holds every device of a unit
* with all terminals on its rail, so it is listed here merged by length.
* These sums must follow every resizing, or KLayout's LVS fails on it.
.subckt kpath_unit_dummy vdd vss
xdummyn1 vss vss vss vss sg13_lv_nmos w=224u l=0.13u
xdummyn2 vss vss vss vss sg13_lv_nmos w=36u  l=0.25u
xdummyp1 vdd vdd vdd vdd sg13_lv_pmos w=311u l=0.13u
xdummyp2 vdd vdd vdd vdd sg13_lv_pmos w=15u  l=0.25u
.ends kpath_unit_dummy

.subckt kpath_array inp inn ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7
+ w0 w1 w2 w3 w4 w5 w6 w7 wb0 wb1 wb2 wb3 wb4 wb5 wb6 wb7
+ vrefp vrefn dac1p dac1n dac2p dac2n y0 y1 y2 y3 y4 y5 y6 y7 vdd vss

* ------------------------------------------------------------------------------
* Units
* ------------------------------------------------------------------------------

xdummy0 vdd vss kpath_unit_dummy
xdummy1 vdd vss kpath_unit_dummy

xunit0 inp inn ck0 w0 wb0 vrefp vrefn dac1p dac1n dac2p dac2n y0 vdd vss kpath_unit
xunit1 inp inn ck1 w1 wb1 vrefp vrefn dac1p dac1n dac2p dac2n y1 vdd vss kpath_unit
xunit2 inp inn ck2 w2 wb2 vrefp vrefn dac1p dac1n dac2p dac2n y2 vdd vss kpath_unit
xunit3 inp inn ck3 w3 wb3 vrefp vrefn dac1p dac1n dac2p dac2n y3 vdd vss kpath_unit
xunit4 inp inn ck4 w4 wb4 vrefp vrefn dac1p dac1n dac2p dac2n y4 vdd vss kpath_unit
xunit5 inp inn ck5 w5 wb5 vrefp vrefn dac1p dac1n dac2p dac2n y5 vdd vss kpath_unit
xunit6 inp inn ck6 w6 wb6 vrefp vrefn dac1p dac1n dac2p dac2n y6 vdd vss kpath_unit
xunit7 inp inn ck7 w7 wb7 vrefp vrefn dac1p dac1n dac2p dac2n y7 vdd vss kpath_unit

.ends kpath_array
