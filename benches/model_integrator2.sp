model_integrator2 testbench
* ==============================================================================
* model_integrator2.sp : second integrator slopes from a settled start
* ==============================================================================

.options klu

.include $ROOT/cells/kpath_bias.spice
.include $ROOT/cells/kpath_integrator2.spice

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------

* The circuit of integrator2_dc, started from its operating point with every
* source at its final value. The forward input is 0.2 V differential from
* 3 ns and the DAC drives full scale of the opposite sign from 13 ns. Each
* slope is read from 6.5 ns to 9.5 ns into its phase, as in integrator2_dc.

.param tfwd  = 3n
.param tboth = 13n
.param tend  = 23n
.param edge  = 50p

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

vdd    vdd    0      {vdd}
vcm0   vcm0   0      0.6
rcm    vcm0   vcm    10
ibias  vdd    ibias  10u

xbias  ibias ibias1 ibias2 vdd 0 kpath_bias
* first OTA bias, taken by a diode as in that OTA
xload1 ibias1 ibias1 0 0 sg13_lv_nmos w=6u l=0.5u ng=1

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

vsinp  sinp   0      pwl(0 0.6 {tfwd} 0.6 {tfwd+edge} 0.7 {tend} 0.7 {tend+edge} 0.6)
vsinn  sinn   0      pwl(0 0.6 {tfwd} 0.6 {tfwd+edge} 0.5 {tend} 0.5 {tend+edge} 0.6)
rinp   sinp   vinp   50
rinn   sinn   vinn   50

* path 0 decides outp at 1 ns and closes its TGs while w0 is high, which
* drives dac2p to VREFN and dac2n to VREFP. Zero-volt sources read the DAC
* currents.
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
+      vrefp vrefn adac1p adac1n adac2p adac2n
+      y0 y1 y2 y3 y4 y5 y6 y7 vdd 0 kpath_array
vsns2p adac2p dac2p  0
vsns2n adac2n dac2n  0
* first DAC node through Rd1 to the first integrator's summing node at vcm
xrd1p  adac1p vcm 0 rppd w=1u l=38.65u
xrd1n  adac1n vcm 0 rppd w=1u l=38.65u

* ------------------------------------------------------------------------------
* Second integrator and its load
* ------------------------------------------------------------------------------

cw1p   vinp   0      12f
cw1n   vinn   0      12f
xint2  vinp vinn dac2p dac2n out2p out2n vcm ibias2 vdd vdd 0 kpath_integrator2
cl2p   out2p  0      220f
cl2n   out2n  0      220f

.control
set num_threads=1
save sinp sinn vinp vinn dac2p dac2n vsns2p#branch vsns2n#branch out2p out2n
+ xint2.xnetwork.tgp xint2.xnetwork.tgn xint2.xnetwork.zp xint2.x xint2.y
tran 0.1n 23.5n

let out_diff = v(out2p) - v(out2n)
meas tran fwd_a find out_diff at=9.5n
meas tran fwd_b find out_diff at=12.5n
meas tran both_a find out_diff at=19.5n
meas tran both_b find out_diff at=22.5n
let forward_slope = (fwd_b - fwd_a) / 3e-9
let feedback_slope = (both_b - both_a) / 3e-9 - forward_slope
let gain_ratio = abs(forward_slope / feedback_slope)

* R2 and Rz from the forward current, which all flows through Rz into C2
let i_inp = (v(sinp) - v(vinp)) / 50
let r_2p_drop = v(xint2.xnetwork.tgp) - v(xint2.x)
let r_zp_drop = v(xint2.x) - v(xint2.xnetwork.zp)
meas tran r2_drop find r_2p_drop at=10n
meas tran rz_drop find r_zp_drop at=10n
meas tran forward_current find i_inp at=10n
let r2_ohm = r2_drop / forward_current
let rz_ohm = rz_drop / forward_current

* Rd2 in the second phase
let i_dacp = -i(vsns2p)
let r_dacp_drop = v(xint2.x) - v(dac2p)
meas tran rd2_drop find r_dacp_drop at=20n
meas tran rd2_current find i_dacp at=20n
let rd2_ohm = rd2_drop / rd2_current

let forward_slope_v_per_us = forward_slope / 1e6
let feedback_slope_v_per_us = feedback_slope / 1e6
echo "gain_ratio = $&gain_ratio"
echo "forward_slope_v_per_us = $&forward_slope_v_per_us"
echo "feedback_slope_v_per_us = $&feedback_slope_v_per_us"
echo "r2_ohm = $&r2_ohm"
echo "rz_ohm = $&rz_ohm"
echo "rd2_ohm = $&rd2_ohm"
.endc

.end
