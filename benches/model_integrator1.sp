model_integrator1 testbench
* ==============================================================================
* model_integrator1.sp : first integrator slopes from a settled start
* ==============================================================================

.options klu

.include $ROOT/cells/kpath_bias.spice
.include $ROOT/cells/kpath_integrator1.spice
.include $ROOT/cells/kpath_integrator2.spice

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------

* The circuit of integrator1_dc, started from its operating point with every
* source at its final value, so the 200 ns that the supply ramp leaves for the
* common modes to settle is not needed. The forward input is full scale from
* 3 ns and the DAC drives full scale of the opposite sign from 8 ns. Each slope
* is read from 2 ns to 4.8 ns into its phase, as in integrator1_dc.

.param tfwd  = 3n
.param tboth = 8n
.param tend  = 13n
.param edge  = 50p

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

vdd    vdd    0      {vdd}
vcm0   vcm0   0      0.6
rcm    vcm0   vcm    10
ibias  vdd    ibias  10u

xbias  ibias ibias1 ibias2 vdd 0 kpath_bias

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

vsinp  sinp   0      pwl(0 0.6 {tfwd} 0.6 {tfwd+edge} 1.1 {tend} 1.1 {tend+edge} 0.6)
vsinn  sinn   0      pwl(0 0.6 {tfwd} 0.6 {tfwd+edge} 0.1 {tend} 0.1 {tend+edge} 0.6)
rinp   sinp   vinp   50
rinn   sinn   vinn   50

* path 0 decides outp at 1 ns and closes its TGs while w0 is high, which
* drives dac1p to VREFN and dac1n to VREFP
vrefp0 vrefp0 0      0.85
rrefp  vrefp0 vrefp  10
vrefn0 vrefn0 0      0.35
rrefn  vrefn0 vrefn  10
vcmpp  cmpp   0      0.65
vcmpn  cmpn   0      0.55
vck0   ck0    0      pwl(0 0 1n 0 {1n+edge} {vdd})
vw0    w0     0      pwl(0 0 {tboth} 0 {tboth+edge} {vdd} {tend} {vdd} {tend+edge} 0)
vwb0   wb0    0      pwl(0 {vdd} {tboth} {vdd} {tboth+edge} 0 {tend} 0 {tend+edge} {vdd})
vidle  idle   0      0
vidleb idleb  0      {vdd}
xarray cmpp cmpn ck0 idle idle idle idle idle idle idle
+      w0 idle idle idle idle idle idle idle
+      wb0 idleb idleb idleb idleb idleb idleb idleb
+      vrefp vrefn dac1p dac1n adac2p adac2n
+      y0 y1 y2 y3 y4 y5 y6 y7 vdd 0 kpath_array

* ------------------------------------------------------------------------------
* First integrator and its load
* ------------------------------------------------------------------------------

xint1  vinp vinn dac1p dac1n out1p out1n vcm ibias1 vdd vdd 0 kpath_integrator1
cw1p   out1p  0      12f
cw1n   out1n  0      12f
xint2  out1p out1n adac2p adac2n out2p out2n vcm ibias2 vdd vdd 0 kpath_integrator2
cl2p   out2p  0      220f
cl2n   out2n  0      220f

.control
set num_threads=1
save out1p out1n
tran 0.1n 13.5n

let out_diff = v(out1p) - v(out1n)
meas tran fwd_a find out_diff at=5n
meas tran fwd_b find out_diff at=7.8n
meas tran both_a find out_diff at=10n
meas tran both_b find out_diff at=12.8n
let forward_slope = (fwd_b - fwd_a) / 2.8e-9
let feedback_slope = (both_b - both_a) / 2.8e-9 - forward_slope
let gain_ratio = abs(forward_slope / feedback_slope)
let forward_slope_v_per_us = forward_slope / 1e6
let feedback_slope_v_per_us = feedback_slope / 1e6
echo "gain_ratio = $&gain_ratio"
echo "forward_slope_v_per_us = $&forward_slope_v_per_us"
echo "feedback_slope_v_per_us = $&feedback_slope_v_per_us"
.endc

.end
