* ==============================================================================
* loop_load.spice : static comparator array as the integrator load
* ==============================================================================

* Three comparator clocks are high at once in normal operation, and an
* evaluating StrongARM pair shows about 50 fF more input capacitance on the
* array than one in reset (159 fF against 109 fF on each input at tt), so
* ck0 to ck2 are held high and w0 keeps path 0's gates on. The references
* sit at vcm, because an on DAC gate at VREFP or VREFN would drive a DC
* current into integrators that are open at DC in these benches.

.subckt loop_load inp inn dac1p dac1n dac2p dac2n vcm vdd vss

* references
rrefp  vcm    vrefp  10
rrefn  vcm    vrefn  10

* static clocks and windows, 50 ohm each
vhigh  high   vss    {vdd}
rck0   high   ck0    50
rck1   high   ck1    50
rck2   high   ck2    50
rck3   vss    ck3    50
rck4   vss    ck4    50
rck5   vss    ck5    50
rck6   vss    ck6    50
rck7   vss    ck7    50
rw0    high   w0     50
rw1    vss    w1     50
rw2    vss    w2     50
rw3    vss    w3     50
rw4    vss    w4     50
rw5    vss    w5     50
rw6    vss    w6     50
rw7    vss    w7     50
rwb0   vss    wb0    50
rwb1   high   wb1    50
rwb2   high   wb2    50
rwb3   high   wb3    50
rwb4   high   wb4    50
rwb5   high   wb5    50
rwb6   high   wb6    50
rwb7   high   wb7    50

xarray inp inn ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7
+ w0 w1 w2 w3 w4 w5 w6 w7 wb0 wb1 wb2 wb3 wb4 wb5 wb6 wb7
+ vrefp vrefn dac1p dac1n dac2p dac2n y0 y1 y2 y3 y4 y5 y6 y7 vdd vss kpath_array

* register bank on the outputs
cy0    y0     vss    5f
cy1    y1     vss    5f
cy2    y2     vss    5f
cy3    y3     vss    5f
cy4    y4     vss    5f
cy5    y5     vss    5f
cy6    y6     vss    5f
cy7    y7     vss    5f

* wires from the integrators, as in kpath_modulator
cwinp  inp    vss    16f
cwinn  inn    vss    16f
cwd1p  dac1p  vss    20f
cwd1n  dac1n  vss    20f
cwd2p  dac2p  vss    20f
cwd2n  dac2n  vss    20f

.ends loop_load
