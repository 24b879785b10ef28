integrator1_dc testbench
* ==============================================================================
* integrator1_dc.sp : first integrator gain ratio from output slopes
* ==============================================================================

.options klu

.include $ROOT/cells/kpath_bias.spice
.include $ROOT/cells/kpath_integrator1.spice
.include $ROOT/cells/kpath_integrator2.spice

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------

* The supply ramps over 0.1 us, and every source with it. From 300 ns the
* forward input is full scale (1.0 V differential). From 305 ns the DAC also
* drives full scale of the opposite sign, so the two currents nearly cancel
* and the summing nodes keep their common mode. The ratio follows from the
* slope of the first phase against the residual slope of the second, each
* read between 2 ns and 4.8 ns into its phase, after the ringing of the step.
* The forward phase comes first because a DAC node left floating after its
* window keeps feeding the integrator through Rd1 for several nanoseconds.
*
* The stimulus waits 200 ns after the ramp. The common mode of the summing
* nodes and of the floating DAC nodes settles only through Rin, with a time
* constant of about 37 ns at ss_cold, and the dummy TGs' resistance changes
* by about 10 % for 7 mV there. summing_drift_uv shows the settling.

.param tfwd = 300n
.param tboth = 305n
.param tend = 310n
.param edge = 50p

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

* Every source starts at zero and ramps with the supply, so the operating
* point at t = 0 is the unpowered circuit. With VCM, the references and the
* inputs already up and VDD at zero, the bias and OTA nodes hang on junction
* leakage, and gmin and source stepping failed at ss_cold.
vdd    vdd    0      pwl(0 0 100n {vdd})
vcm0   vcm0   0      pwl(0 0 100n 0.6)
rcm    vcm0   vcm    10
ibias  vdd    ibias  pwl(0 0 100n 10u)

xbias  ibias ibias1 ibias2 vdd 0 kpath_bias

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

vsinp  sinp   0      pwl(0 0 100n 0.6 {tfwd} 0.6 {tfwd+edge} 1.1 {tend} 1.1 {tend+edge} 0.6)
vsinn  sinn   0      pwl(0 0 100n 0.6 {tfwd} 0.6 {tfwd+edge} 0.1 {tend} 0.1 {tend+edge} 0.6)
rinp   sinp   vinp   50
rinn   sinn   vinn   50

* feedback through the array: path 0 decides outp on a fixed input at its
* clock edge and closes its TGs while w0 is high, which drives dac1p to
* VREFN and dac1n to VREFP. Zero-volt sources read the DAC currents.
vrefp0 vrefp0 0      pwl(0 0 100n 0.85)
rrefp  vrefp0 vrefp  10
vrefn0 vrefn0 0      pwl(0 0 100n 0.35)
rrefn  vrefn0 vrefn  10
vcmpp  cmpp   0      pwl(0 0 100n 0.65)
vcmpn  cmpn   0      pwl(0 0 100n 0.55)
vck0   ck0    0      pwl(0 0 150n 0 {150n+edge} {vdd})
vw0    w0     0      pwl(0 0 {tboth} 0 {tboth+edge} {vdd} {tend} {vdd} {tend+edge} 0)
vwb0   wb0    0      pwl(0 0 100n {vdd} {tboth} {vdd} {tboth+edge} 0 {tend} 0 {tend+edge} {vdd})
vidle  idle   0      0
vidleb idleb  0      pwl(0 0 100n {vdd})
xarray cmpp cmpn ck0 idle idle idle idle idle idle idle
+      w0 idle idle idle idle idle idle idle
+      wb0 idleb idleb idleb idleb idleb idleb idleb
+      vrefp vrefn adac1p adac1n adac2p adac2n
+      y0 y1 y2 y3 y4 y5 y6 y7 vdd 0 kpath_array
vsns1p adac1p dac1p  0
vsns1n adac1n dac1n  0

* ------------------------------------------------------------------------------
* First integrator and its load
* ------------------------------------------------------------------------------

xint1  vinp vinn dac1p dac1n out1p out1n vcm ibias1 vdd vdd 0 kpath_integrator1

* integrator1 to integrator2, about 60 um of Metal3 at 0.2 fF/um
cw1p   out1p  0      12f
cw1n   out1n  0      12f

xint2  out1p out1n adac2p adac2n out2p out2n vcm ibias2 vdd vdd 0 kpath_integrator2
* the array's inputs take a fixed decision here, so the second integrator's
* outputs carry a stand-in for its eight input pairs (20 fF each) and 60 fF
* of wire
cl2p   out2p  0      220f
cl2n   out2n  0      220f

.control
save vdd vdd#branch sinp sinn vinp vinn vrefp vrefn dac1p dac1n adac1p adac1n vsns1p#branch vsns1n#branch out1p out1n out2p out2n
+ xint1.xnetwork.tgp xint1.xnetwork.tgn xint1.x xint1.y
tran 20p 312n

* start-up of the output common modes, from the start of the supply ramp
let cm1_error = abs((v(out1p) + v(out1n)) / 2 - 0.6)
let cm2_error = abs((v(out2p) + v(out2n)) / 2 - 0.6)
meas tran cm1_last when cm1_error=0.03 cross=last
meas tran cm2_last when cm2_error=0.03 cross=last
let cm_settle_ns = max(cm1_last, cm2_last) / 1e-9

* supply power of both OTAs and the bias cell, before the stimulus
meas tran supply_current avg vdd#branch from=290n to=299n
meas tran supply_voltage avg v(vdd) from=290n to=299n
let supply_power_mw = -supply_current * supply_voltage * 1e3

* settling of the summing nodes before the stimulus
let summing_cm = (v(xint1.x) + v(xint1.y)) / 2
meas tran summing_early find summing_cm at=290n
meas tran summing_late find summing_cm at=299n
let summing_drift_uv = (summing_late - summing_early) * 1e6

* output slopes
let out_diff = v(out1p) - v(out1n)
meas tran fwd_a find out_diff at=302n
meas tran fwd_b find out_diff at=304.8n
meas tran both_a find out_diff at=307n
meas tran both_b find out_diff at=309.8n
let residual_slope = (both_b - both_a) / 2.8e-9
let forward_slope = (fwd_b - fwd_a) / 2.8e-9
let feedback_slope = residual_slope - forward_slope
* ideal ratio 1.000, since Rin = 2 Rd1 against the 0.5 V reference span
let gain_ratio = abs(forward_slope / feedback_slope)

* resistors and dummy TGs in the forward phase
let i_inp = (v(sinp) - v(vinp)) / 50
let i_inn = (v(vinn) - v(sinn)) / 50
let r_inp_drop = (v(vinp) - v(xint1.xnetwork.tgp))
let r_inn_drop = (v(xint1.xnetwork.tgn) - v(vinn))
let r_tgp_drop = (v(xint1.xnetwork.tgp) - v(xint1.x))
let r_tgn_drop = (v(xint1.y) - v(xint1.xnetwork.tgn))
meas tran rin_p_drop find r_inp_drop at=303.5n
meas tran rin_p_current find i_inp at=303.5n
let rin_p = rin_p_drop / rin_p_current
meas tran rin_n_drop find r_inn_drop at=303.5n
meas tran rin_n_current find i_inn at=303.5n
let rin_n = rin_n_drop / rin_n_current
meas tran tg_p_drop find r_tgp_drop at=303.5n
meas tran tg_p_current find i_inp at=303.5n
let tg_p = tg_p_drop / tg_p_current
meas tran tg_n_drop find r_tgn_drop at=303.5n
meas tran tg_n_current find i_inn at=303.5n
let tg_n = tg_n_drop / tg_n_current
let forward_tg_pct = 100 * max(tg_p / rin_p, tg_n / rin_n)
let rin_ohm = (rin_p + rin_n) / 2

* DAC resistors and feedback TGs in the second phase
let i_dacp = -i(vsns1p)
let i_dacn = i(vsns1n)
let r_dacp_drop = (v(xint1.x) - v(dac1p))
let r_dacn_drop = (v(dac1n) - v(xint1.y))
let r_fbp_drop = (v(dac1p) - v(vrefn))
let r_fbn_drop = (v(vrefp) - v(dac1n))
meas tran rd1_p_drop find r_dacp_drop at=308.5n
meas tran rd1_p_current find i_dacp at=308.5n
let rd1_p = rd1_p_drop / rd1_p_current
meas tran rd1_n_drop find r_dacn_drop at=308.5n
meas tran rd1_n_current find i_dacn at=308.5n
let rd1_n = rd1_n_drop / rd1_n_current
meas tran fb_tg_p_drop find r_fbp_drop at=308.5n
meas tran fb_tg_p_current find i_dacp at=308.5n
let fb_tg_p = fb_tg_p_drop / fb_tg_p_current
meas tran fb_tg_n_drop find r_fbn_drop at=308.5n
meas tran fb_tg_n_current find i_dacn at=308.5n
let fb_tg_n = fb_tg_n_drop / fb_tg_n_current
let rd1_ohm = (rd1_p + rd1_n) / 2
let feedback_tg_pct = 100 * max(fb_tg_p / rd1_p, fb_tg_n / rd1_n)

let forward_slope_v_per_us = forward_slope / 1e6
let feedback_slope_v_per_us = feedback_slope / 1e6
echo "gain_ratio = $&gain_ratio"
echo "forward_slope_v_per_us = $&forward_slope_v_per_us"
echo "feedback_slope_v_per_us = $&feedback_slope_v_per_us"
echo "forward_tg_pct = $&forward_tg_pct"
echo "rin_ohm = $&rin_ohm"
echo "rd1_ohm = $&rd1_ohm"
echo "feedback_tg_pct = $&feedback_tg_pct"
echo "cm_settle_ns = $&cm_settle_ns"
echo "summing_drift_uv = $&summing_drift_uv"
echo "supply_power_mw = $&supply_power_mw"
.endc

.end
