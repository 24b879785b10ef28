model_noise testbench
* ==============================================================================
* model_noise.sp : input-referred noise of the first integrator
* ==============================================================================

.include $ROOT/cells/kpath_bias.spice
.include $ROOT/cells/kpath_integrator1.spice
.include $ROOT/cells/kpath_integrator2.spice
.include $ROOT/benches/loop_load.spice

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

vdd    vdd    0      {vdd}
vcm0   vcm0   0      0.6
rcm    vcm0   vcm    10
ibias  vdd    ibias  10u

xbias  ibias ibias1 ibias2 vdd 0 kpath_bias

* ------------------------------------------------------------------------------
* Integrators with their real load
* ------------------------------------------------------------------------------

* One floating source carries the differential input, so the noise is
* referred to it. The DAC nodes reach VCM through path 0's closed TGs in
* loop_load, as one of the abutting windows always holds them in operation.
* The integrators have no DC feedback here, as in the loop benches.
vinn   sinn   0      0.6
vdiff  sinp   sinn   dc 0 ac 1
rinp   sinp   vinp   50
rinn   sinn   vinn   50

xint1  vinp vinn dac1p dac1n out1p out1n vcm ibias1 vdd vdd 0 kpath_integrator1
cw1p   out1p  0      12f
cw1n   out1n  0      12f
xint2  out1p out1n dac2p dac2n out2p out2n vcm ibias2 vdd vdd 0 kpath_integrator2
xload  out2p out2n dac1p dac1n dac2p dac2n vcm vdd 0 loop_load

.control
set num_threads=1

* resistances of Rin and Rd1 at the run's temperature, for the thermal floor
op
let rin_p_ohm = @n.xint1.xnetwork.xrin1p.nr1[r_dc] + @n.xint1.xnetwork.xrin2p.nr1[r_dc]
let rin_n_ohm = @n.xint1.xnetwork.xrin1n.nr1[r_dc] + @n.xint1.xnetwork.xrin2n.nr1[r_dc]
let rd1_p_ohm = @n.xint1.xnetwork.xrd1p.nr1[r_dc]
let rd1_n_ohm = @n.xint1.xnetwork.xrd1n.nr1[r_dc]
echo "rin_p_ohm = $&rin_p_ohm"
echo "rin_n_ohm = $&rin_n_ohm"
echo "rd1_p_ohm = $&rd1_p_ohm"
echo "rd1_n_ohm = $&rd1_n_ohm"

noise v(out1p,out1n) vdiff dec 10 9952.679 2.5meg 1
setplot noise1
wrdata input_noise.txt inoise_spectrum
* the per-device vectors show which devices make noise
display
let points = length(frequency)
echo "noise_points = $&points"
.endc

.end
