bias_startup testbench
* ==============================================================================
* bias_startup.sp : bias and integrator common modes after the supply edge
* ==============================================================================

.include $ROOT/cells/kpath_bias.spice
.include $ROOT/cells/kpath_integrator1.spice
.include $ROOT/cells/kpath_integrator2.spice

.param ramp = 10n
.options klu

* ------------------------------------------------------------------------------
* Supply, references and input, one 10 ns edge as in the modulator bench
* ------------------------------------------------------------------------------
vsupply     vdd_s   0    pwl(0 0 {ramp} {vdd})
rsupply     vdd_s   vdd  0.5
vcm_source  vcm_s   0    pwl(0 0 {ramp} 0.6)
rcm         vcm_s   vcm  10
ibias       vdd_s   ib   pwl(0 0 {ramp} 10u)
vinp_source vinp_s  0    pwl(0 0 {ramp} 0.6)
rinp        vinp_s  vinp 50
vinn_source vinn_s  0    pwl(0 0 {ramp} 0.6)
rinn        vinn_s  vinn 50
ven         en      0    0

* ------------------------------------------------------------------------------
* Bias and both integrators, held in reset
* ------------------------------------------------------------------------------
xbias ib ibias1 ibias2 vdd 0 kpath_bias
xint1 vinp vinn dac1p dac1n out1p out1n vcm ibias1 en vdd 0 kpath_integrator1
xint2 out1p out1n dac2p dac2n out2p out2n vcm ibias2 en vdd 0 kpath_integrator2

* DAC wiring and the array's comparator inputs
cdac1p dac1p 0 20f
cdac1n dac1n 0 20f
cdac2p dac2p 0 20f
cdac2n dac2n 0 20f
cout2p out2p 0 200f
cout2n out2n 0 200f

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
* The modulator raises its enable 39 ns after the start. Dips are the lowest
* common mode from 20 ns on, against VCM.
.control
set num_threads=1
tran 20p 40n 0 100p
let cm1 = (v(out1p) + v(out1n)) / 2
let cm2 = (v(out2p) + v(out2n)) / 2
meas tran cm1_low min cm1 from=20n to=40n
meas tran cm2_low min cm2 from=20n to=40n
meas tran bias_final find v(ibias1) at=40n
let bias_level = 0.95 * bias_final
meas tran bias_time when v(ibias1)=$&bias_level rise=1
let cm1_dip_mv = (0.6 - cm1_low) * 1000
let cm2_dip_mv = (0.6 - cm2_low) * 1000
let bias_settle_ns = bias_time * 1e9
echo "cm1_dip_mv = $&cm1_dip_mv"
echo "cm2_dip_mv = $&cm2_dip_mv"
echo "bias_settle_ns = $&bias_settle_ns"
.endc
.end
