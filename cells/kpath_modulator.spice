* ==============================================================================
* kpath_modulator.spice : eight-path KD1S modulator top level
* ==============================================================================

.subckt kpath_modulator vinp vinn vrefp vrefn vcm ibias clk en
+ q0 q1 q2 q3 q4 q5 q6 q7 y0 y1 y2 y3 y4 y5 y6 y7 vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
xbias ibias ibias1 ibias2 vdd vss kpath_bias

* ------------------------------------------------------------------------------
* Loop filter
* ------------------------------------------------------------------------------
xint1 vinp vinn dac1p dac1n out1p out1n vcm ibias1 en vdd vss kpath_integrator1
xint2 out1p out1n dac2p dac2n out2p out2n vcm ibias2 en vdd vss kpath_integrator2

* ------------------------------------------------------------------------------
* Comparator and switch array
* ------------------------------------------------------------------------------
xarray out2p out2n
+ ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7
+ w0 w1 w2 w3 w4 w5 w6 w7
+ wb0 wb1 wb2 wb3 wb4 wb5 wb6 wb7
+ vrefp vrefn dac1p dac1n dac2p dac2n
+ y0 y1 y2 y3 y4 y5 y6 y7 vdd vss kpath_array

* ------------------------------------------------------------------------------
* Phase generator
* ------------------------------------------------------------------------------
xphase clk en q0 q1 q2 q3 q4 q5 q6 q7
+ ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7
+ w0 w1 w2 w3 w4 w5 w6 w7
+ wb0 wb1 wb2 wb3 wb4 wb5 wb6 wb7 vdd vss kpath_phase_generator

* ------------------------------------------------------------------------------
* Wires between blocks
* ------------------------------------------------------------------------------
* integrator1 to integrator2, about 60 um of Metal3 at 0.2 fF/um
cw_out1p out1p vss 12f
cw_out1n out1n vss 12f
* integrator2 to the array inputs, about 80 um
cw_out2p out2p vss 16f
cw_out2n out2n vss 16f
* DAC resistor ends to the array spines, about 100 um each
cw_dac1p dac1p vss 20f
cw_dac1n dac1n vss 20f
cw_dac2p dac2p vss 20f
cw_dac2n dac2n vss 20f
* phase generator to the array, about 50 um a line
cw_ck0 ck0 vss 10f
cw_ck1 ck1 vss 10f
cw_ck2 ck2 vss 10f
cw_ck3 ck3 vss 10f
cw_ck4 ck4 vss 10f
cw_ck5 ck5 vss 10f
cw_ck6 ck6 vss 10f
cw_ck7 ck7 vss 10f
cw_w0 w0 vss 10f
cw_w1 w1 vss 10f
cw_w2 w2 vss 10f
cw_w3 w3 vss 10f
cw_w4 w4 vss 10f
cw_w5 w5 vss 10f
cw_w6 w6 vss 10f
cw_w7 w7 vss 10f
cw_wb0 wb0 vss 10f
cw_wb1 wb1 vss 10f
cw_wb2 wb2 vss 10f
cw_wb3 wb3 vss 10f
cw_wb4 wb4 vss 10f
cw_wb5 wb5 vss 10f
cw_wb6 wb6 vss 10f
cw_wb7 wb7 vss 10f
.ends kpath_modulator
