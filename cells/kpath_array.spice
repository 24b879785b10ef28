* ==============================================================================
* kpath_array.spice : eight comparator and feedback switch units
* ==============================================================================

.subckt kpath_array inp inn ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7
+ w0 w1 w2 w3 w4 w5 w6 w7 wb0 wb1 wb2 wb3 wb4 wb5 wb6 wb7
+ vrefp vrefn dac1p dac1n dac2p dac2n y0 y1 y2 y3 y4 y5 y6 y7 vdd vss

* ------------------------------------------------------------------------------
* Units
* ------------------------------------------------------------------------------

xunit0 inp inn ck0 w0 wb0 vrefp vrefn dac1p dac1n dac2p dac2n y0 vdd vss kpath_unit
xunit1 inp inn ck1 w1 wb1 vrefp vrefn dac1p dac1n dac2p dac2n y1 vdd vss kpath_unit
xunit2 inp inn ck2 w2 wb2 vrefp vrefn dac1p dac1n dac2p dac2n y2 vdd vss kpath_unit
xunit3 inp inn ck3 w3 wb3 vrefp vrefn dac1p dac1n dac2p dac2n y3 vdd vss kpath_unit
xunit4 inp inn ck4 w4 wb4 vrefp vrefn dac1p dac1n dac2p dac2n y4 vdd vss kpath_unit
xunit5 inp inn ck5 w5 wb5 vrefp vrefn dac1p dac1n dac2p dac2n y5 vdd vss kpath_unit
xunit6 inp inn ck6 w6 wb6 vrefp vrefn dac1p dac1n dac2p dac2n y6 vdd vss kpath_unit
xunit7 inp inn ck7 w7 wb7 vrefp vrefn dac1p dac1n dac2p dac2n y7 vdd vss kpath_unit

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

* comparator inputs, 200 um along the row at 0.2 fF/um
cwireinp   inp   vss 40f
cwireinn   inn   vss 40f

* DAC and reference spines, 200 um of wide metal at 0.25 fF/um
cwiredac1p dac1p vss 50f
cwiredac1n dac1n vss 50f
cwiredac2p dac2p vss 50f
cwiredac2n dac2n vss 50f
cwirevrefp vrefp vss 50f
cwirevrefn vrefn vss 50f

* clock and window lines, each matched to the farthest unit, 200 um at 0.2 fF/um
cwireck0   ck0   vss 40f
cwireck1   ck1   vss 40f
cwireck2   ck2   vss 40f
cwireck3   ck3   vss 40f
cwireck4   ck4   vss 40f
cwireck5   ck5   vss 40f
cwireck6   ck6   vss 40f
cwireck7   ck7   vss 40f
cwirew0    w0    vss 40f
cwirew1    w1    vss 40f
cwirew2    w2    vss 40f
cwirew3    w3    vss 40f
cwirew4    w4    vss 40f
cwirew5    w5    vss 40f
cwirew6    w6    vss 40f
cwirew7    w7    vss 40f
cwirewb0   wb0   vss 40f
cwirewb1   wb1   vss 40f
cwirewb2   wb2   vss 40f
cwirewb3   wb3   vss 40f
cwirewb4   wb4   vss 40f
cwirewb5   wb5   vss 40f
cwirewb6   wb6   vss 40f
cwirewb7   wb7   vss 40f

.ends kpath_array
