kpath modulator: DC input from a fast supply edge with reset held
* ==============================================================================
* modulator.sp : whole modulator on transistors, DC input
* ==============================================================================

.include $ROOT/cells/kpath_bias.spice
.include $ROOT/cells/kpath_integrator1.spice
.include $ROOT/cells/kpath_integrator2.spice
.include $ROOT/cells/kpath_modulator.spice

.param xin      = 0
.param vcm      = 0.60
.param vrefp    = 0.85
.param vrefn    = 0.35
.param ramp     = 10n
.param release  = 15n
.param period   = 1.5625n
.param edge     = 50p
.csparam xin_value      = {xin}
.param  vdd_level       = {vdd}
.csparam vdd_value      = {vdd_level}
.csparam vcm_value      = {vcm}
.csparam ramp_value     = {ramp}

* The bit decisions need no better than 0.1 % accuracy of the node voltages,
* and the run takes twice as long at 1e-4.
.options reltol=1e-3
.options klu
* Trapezoidal integration takes a quarter fewer points than Gear on this deck;
* the densities agree with Gear's within the window's own error (README 1.4).
.options method=trap

* ------------------------------------------------------------------------------
* Supply and references, one 10 ns edge
* ------------------------------------------------------------------------------
vsupply      vdd_source 0       pwl(0 0 {ramp} {vdd})
rsupply      vdd_source vdd     0.5
vground      vss        0       0

vcm_source   vcm_s      0       pwl(0 0 {ramp} {vcm})
rcm          vcm_s      vcm     100
vrefp_source vrefp_s    0       pwl(0 0 {ramp} {vrefp})
rrefp        vrefp_s    vrefp   10
vrefn_source vrefn_s    0       pwl(0 0 {ramp} {vrefn})
rrefn        vrefn_s    vrefn   10
ibias_source vdd_source ibias_s pwl(0 0 {ramp} 10u)
vibias_sense ibias_s    ibias   0

* ------------------------------------------------------------------------------
* Input, 50 ohm each side
* ------------------------------------------------------------------------------
vinp_source  vinp_s     0       pwl(0 0 {ramp} {vcm + xin/2})
rinp         vinp_s     vinp    50
vinn_source  vinn_s     0       pwl(0 0 {ramp} {vcm - xin/2})
rinn         vinn_s     vinn    50

* ------------------------------------------------------------------------------
* Clock and reset, 50 ohm with 50 ps edges
* ------------------------------------------------------------------------------
vclk_source  clk_s      0       pulse(0 {vdd} {ramp} {edge} {edge} {period/2 - edge} {period})
rclk         clk_s      clk     50
vrst_source  rst_s      0       pwl(0 0 {release} 0 {release + edge} {vdd})
rrst         rst_s      rst_n   50

* ------------------------------------------------------------------------------
* Sequencer in d_cosim
* ------------------------------------------------------------------------------
aseq_in  [rst_n clk] [rst_d clk_d] seq_adc
aseq     [rst_d clk_d] [en_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d] seq_logic
aseq_out [en_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d]
+        [en_b q7_b q6_b q5_b q4_b q3_b q2_b q1_b q0_b] seq_dac
.model seq_adc   adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
* d_cosim puts its outputs 1 ns after the clock unless told, which is past the
* next rising edge at 640 MHz. 100 ps stands for the counter's clock to output.
.model seq_logic d_cosim(delay=100p simulation="$ROOT/build/verilator/kpath_sequencer.so")
.model seq_dac   dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)

* sequencer outputs: standard-cell drive (about 1 kohm) and 30 um of route each
ren en_b en 1k
rq0 q0_b q0 1k
rq1 q1_b q1 1k
rq2 q2_b q2 1k
rq3 q3_b q3 1k
rq4 q4_b q4 1k
rq5 q5_b q5 1k
rq6 q6_b q6 1k
rq7 q7_b q7 1k
cen en 0 6f
cq0 q0 0 6f
cq1 q1 0 6f
cq2 q2 0 6f
cq3 q3 0 6f
cq4 q4 0 6f
cq5 q5 0 6f
cq6 q6 0 6f
cq7 q7 0 6f

* ------------------------------------------------------------------------------
* Device under test, outputs into a register bank (about 5 fF each)
* ------------------------------------------------------------------------------
xdut vinp vinn vrefp vrefn vcm ibias clk en q0 q1 q2 q3 q4 q5 q6 q7
+ y0 y1 y2 y3 y4 y5 y6 y7 vdd vss kpath_modulator
cy0 y0 0 5f
cy1 y1 0 5f
cy2 y2 0 5f
cy3 y3 0 5f
cy4 y4 0 5f
cy5 y5 0 5f
cy6 y6 0 5f
cy7 y7 0 5f

.control
* The bridges and d_cosim make ngspice drop trtol to 1 for the whole circuit,
* which doubles the time points. Keep the default of 7.
set xtrtol=7

save vdd i(vsupply) vrefp i(vrefp_source) vrefn i(vrefn_source) vcm i(vcm_source)
+ ibias i(vibias_sense) vinp i(vinp_source) vinn i(vinn_source) en
+ y0 y1 y2 y3 y4 y5 y6 y7
+ xdut.ck0 xdut.ck1 xdut.ck2 xdut.ck3 xdut.ck4 xdut.ck5 xdut.ck6 xdut.ck7
+ xdut.out1p xdut.out1n xdut.out2p xdut.out2n
* The step stays under 100 ps. With trtol at 7 and 1 ns allowed, the ss_cold
* run stopped with 'timestep too small' 5.6 ns into the supply edge.
* The density window's last strobe falls at about 275 ns at tt, so 290 ns
* leaves five slots for a slower start (doc/loop_design.rst section 5).
tran 20p 290n 0 100p
rusage all

* pin energies
let energy       = integ(-v(vdd) * i(vsupply))
let energy_vrefp = integ(-v(vrefp) * i(vrefp_source))
let energy_vrefn = integ(-v(vrefn) * i(vrefn_source))
let energy_vcm   = integ(-v(vcm) * i(vcm_source))
let energy_ibias = integ(v(ibias) * i(vibias_sense))
let energy_input = integ(-v(vinp) * i(vinp_source) - v(vinn) * i(vinn_source))

let ck0 = v(xdut.ck0)
let ck1 = v(xdut.ck1)
let ck2 = v(xdut.ck2)
let ck3 = v(xdut.ck3)
let ck4 = v(xdut.ck4)
let ck5 = v(xdut.ck5)
let ck6 = v(xdut.ck6)
let ck7 = v(xdut.ck7)
let out1p = v(xdut.out1p)
let out1n = v(xdut.out1n)
let out2p = v(xdut.out2p)
let out2n = v(xdut.out2n)
linearize ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 y0 y1 y2 y3 y4 y5 y6 y7 en out1p out1n out2p out2n
+ energy energy_vrefp energy_vrefn energy_vcm energy_ibias energy_input

set wr_singlescale
set wr_vecnames
wrdata modulator.txt ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 y0 y1 y2 y3 y4 y5 y6 y7 en out1p out1n out2p out2n
+ energy energy_vrefp energy_vrefn energy_vcm energy_ibias energy_input
echo "xin = $&xin_value" > modulator_info.txt
echo "vdd = $&vdd_value" >> modulator_info.txt
echo "vcm = $&vcm_value" >> modulator_info.txt
echo "ramp_end = $&ramp_value" >> modulator_info.txt
.endc
.end
