integrator2_dc testbench
* ==============================================================================
* integrator2_dc.sp : second integrator gain ratio from output slopes
* ==============================================================================

.options klu

.include $ROOT/cells/kpath_bias.spice
.include $ROOT/cells/kpath_integrator2.spice

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------

* The forward input is one unit of the first integrator's output, 0.2 V
* differential, from 300 ns to 320 ns. From 310 ns the DAC drives full scale
* of the opposite sign as well, so the summing nodes see both currents at
* once. The feedback slope is the difference of the two phases' slopes, each
* read between 6.5 ns and 9.5 ns into its phase, once the step across Rz and
* the finite-bandwidth error have settled. The second phase's slope is the
* small difference of two currents, and at ss_cold its settling still moved
* the ratio by 3 % when read from 4.5 ns. The forward
* phase comes first because a DAC node left floating after its window keeps
* feeding the integrator through Rd2 for about 12 ns. A last phase of
* 0.02 V differential reads the dummy TGs with both ends at vcm.
*
* The stimulus waits 200 ns after the ramp, because the common mode of the
* summing nodes and of the floating DAC nodes settles only through the
* resistors. summing_drift_uv shows the settling.
*
* Ideal ratio of the slopes: (0.2 V / R2) / (0.5 V / Rd2) = 0.4 Rd2 / R2
* = 0.4 * 69.998 kohm / 29.212 kohm = 0.9585, the ratio k2 / (k1 - Rz/R2) of
* the loop coefficients (0.2178 / 0.2273).

.param tfwd = 300n
.param tboth = 310n
.param tend = 320n
.param tsmall = 325n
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
* first OTA bias, taken by a diode as in that OTA
xload1 ibias1 ibias1 0 0 sg13_lv_nmos w=6u l=0.5u ng=1

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

vsinp  sinp   0      pwl(0 0 100n 0.6 {tfwd} 0.6 {tfwd+edge} 0.7 {tend} 0.7 {tend+edge} 0.6
+                        {tsmall} 0.6 {tsmall+edge} 0.61)
vsinn  sinn   0      pwl(0 0 100n 0.6 {tfwd} 0.6 {tfwd+edge} 0.5 {tend} 0.5 {tend+edge} 0.6
+                        {tsmall} 0.6 {tsmall+edge} 0.59)
rinp   sinp   vinp   50
rinn   sinn   vinn   50

* feedback through the array: path 0 decides outp on a fixed input at its
* clock edge and closes its TGs while w0 is high, which drives dac2p to
* VREFN and dac2n to VREFP. Zero-volt sources read the DAC currents.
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
vsns2p adac2p dac2p  0
vsns2n adac2n dac2n  0
* first DAC node through Rd1 to the first integrator's summing node at vcm
xrd1p  adac1p vcm 0 rppd w=1u l=38.65u
xrd1n  adac1n vcm 0 rppd w=1u l=38.65u

* ------------------------------------------------------------------------------
* Second integrator and its load
* ------------------------------------------------------------------------------

* integrator1 to integrator2, about 60 um of Metal3 at 0.2 fF/um
cw1p   vinp   0      12f
cw1n   vinn   0      12f

xint2  vinp vinn dac2p dac2n out2p out2n vcm ibias2 vdd vdd 0 kpath_integrator2

* the array's inputs take a fixed decision here, so the outputs carry a
* stand-in for its eight input pairs (20 fF each) and 60 fF of wire
cl2p   out2p  0      220f
cl2n   out2n  0      220f

.control
save vdd vdd#branch sinp sinn vinp vinn vrefp vrefn dac2p dac2n vsns2p#branch vsns2n#branch out2p out2n
+ xint2.xnetwork.tgp xint2.xnetwork.tgn xint2.xnetwork.zp xint2.xnetwork.zn
+ xint2.x xint2.y
tran 20p 335n

* start-up of the output common mode, from the start of the supply ramp
let cm2_error = abs((v(out2p) + v(out2n)) / 2 - 0.6)
meas tran cm2_last when cm2_error=0.03 cross=last
let cm_settle_ns = cm2_last / 1e-9

* supply power of the second OTA and the bias cell, before the stimulus
meas tran supply_current avg vdd#branch from=290n to=299n
meas tran supply_voltage avg v(vdd) from=290n to=299n
let supply_power_mw = -supply_current * supply_voltage * 1e3

* settling of the summing nodes before the stimulus
let summing_cm = (v(xint2.x) + v(xint2.y)) / 2
meas tran summing_early find summing_cm at=290n
meas tran summing_late find summing_cm at=299n
let summing_drift_uv = (summing_late - summing_early) * 1e6

* output slopes
let out_diff = v(out2p) - v(out2n)
meas tran fwd_a find out_diff at=306.5n
meas tran fwd_b find out_diff at=309.5n
meas tran both_a find out_diff at=316.5n
meas tran both_b find out_diff at=319.5n
let residual_slope = (both_b - both_a) / 3e-9
let forward_slope = (fwd_b - fwd_a) / 3e-9
let feedback_slope = residual_slope - forward_slope
let gain_ratio = abs(forward_slope / feedback_slope)
let ideal_ratio = 0.9585
let gain_ratio_error_pct = 100 * (gain_ratio / ideal_ratio - 1)

* resistors in the forward phase
let i_inp = (v(sinp) - v(vinp)) / 50
let i_inn = (v(vinn) - v(sinn)) / 50
let r_2p_drop = (v(xint2.xnetwork.tgp) - v(xint2.x))
let r_2n_drop = (v(xint2.y) - v(xint2.xnetwork.tgn))
meas tran r2_p_drop find r_2p_drop at=307n
meas tran r2_p_current find i_inp at=307n
let r2_p = r2_p_drop / r2_p_current
meas tran r2_n_drop find r_2n_drop at=307n
meas tran r2_n_current find i_inn at=307n
let r2_n = r2_n_drop / r2_n_current
let r2_ohm = (r2_p + r2_n) / 2

* dummy TGs, at the swing of the forward phase and at vcm
let r_tgp_drop = (v(vinp) - v(xint2.xnetwork.tgp))
let r_tgn_drop = (v(xint2.xnetwork.tgn) - v(vinn))
meas tran tg_swing_p_drop find r_tgp_drop at=307n
meas tran tg_swing_p_current find i_inp at=307n
let tg_swing_p = tg_swing_p_drop / tg_swing_p_current
meas tran tg_swing_n_drop find r_tgn_drop at=307n
meas tran tg_swing_n_current find i_inn at=307n
let tg_swing_n = tg_swing_n_drop / tg_swing_n_current
meas tran tg_p_drop find r_tgp_drop at=333n
meas tran tg_p_current find i_inp at=333n
let tg_p = tg_p_drop / tg_p_current
meas tran tg_n_drop find r_tgn_drop at=333n
meas tran tg_n_current find i_inn at=333n
let tg_n = tg_n_drop / tg_n_current
let forward_tg_pct = 100 * max(tg_p, tg_n) / r2_ohm
let forward_tg_swing_pct = 100 * max(tg_swing_p, tg_swing_n) / r2_ohm

* Rz from the current of R2, which all flows through Rz into C2
let r_zp_drop = (v(xint2.x) - v(xint2.xnetwork.zp))
meas tran rz_p_drop find r_zp_drop at=307n
meas tran rz_p_current find i_inp at=307n
let rz_p = rz_p_drop / rz_p_current
let rz_ohm = rz_p

* DAC resistors and feedback TGs, both phases' currents flowing
let i_dacp = -i(vsns2p)
let i_dacn = i(vsns2n)
let r_dacp_drop = (v(xint2.x) - v(dac2p))
let r_dacn_drop = (v(dac2n) - v(xint2.y))
let r_fbp_drop = (v(dac2p) - v(vrefn))
let r_fbn_drop = (v(vrefp) - v(dac2n))
meas tran rd2_p_drop find r_dacp_drop at=317n
meas tran rd2_p_current find i_dacp at=317n
let rd2_p = rd2_p_drop / rd2_p_current
meas tran rd2_n_drop find r_dacn_drop at=317n
meas tran rd2_n_current find i_dacn at=317n
let rd2_n = rd2_n_drop / rd2_n_current
meas tran fb_tg_p_drop find r_fbp_drop at=317n
meas tran fb_tg_p_current find i_dacp at=317n
let fb_tg_p = fb_tg_p_drop / fb_tg_p_current
meas tran fb_tg_n_drop find r_fbn_drop at=317n
meas tran fb_tg_n_current find i_dacn at=317n
let fb_tg_n = fb_tg_n_drop / fb_tg_n_current
let rd2_ohm = (rd2_p + rd2_n) / 2
let feedback_tg_pct = 100 * max(fb_tg_p / rd2_p, fb_tg_n / rd2_n)

let forward_slope_v_per_us = forward_slope / 1e6
let feedback_slope_v_per_us = feedback_slope / 1e6
echo "gain_ratio = $&gain_ratio"
echo "gain_ratio_error_pct = $&gain_ratio_error_pct"
echo "forward_slope_v_per_us = $&forward_slope_v_per_us"
echo "feedback_slope_v_per_us = $&feedback_slope_v_per_us"
echo "forward_tg_pct = $&forward_tg_pct"
echo "forward_tg_swing_pct = $&forward_tg_swing_pct"
echo "r2_ohm = $&r2_ohm"
echo "rz_ohm = $&rz_ohm"
echo "rd2_ohm = $&rd2_ohm"
echo "feedback_tg_pct = $&feedback_tg_pct"
echo "cm_settle_ns = $&cm_settle_ns"
echo "summing_drift_uv = $&summing_drift_uv"
echo "supply_power_mw = $&supply_power_mw"
.endc

.end
