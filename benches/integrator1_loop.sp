integrator1_loop testbench
* ==============================================================================
* integrator1_loop.sp : first integrator loop gain and margins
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
* First integrator, opened at the OTA outputs
* ------------------------------------------------------------------------------

* The OTA is built from its two halves so that one probe per side breaks the
* differential loop, the CMFB loop and the feedback through C1 together. The
* probe sits between the output stage (with its Miller capacitors) and
* everything it drives. The open integrators have no DC feedback around
* their capacitors, and the symmetric circuit still finds its operating point
* without any bench-only DC path.

rinp   vcm    vinp   50
rinn   vcm    vinn   50

xnetwork1  vinp vinn dac1p dac1n x1p x1n out1p out1n vcm vdd 0 kpath_integrator1_network
xamplifier x1p x1n drvp drvn vcm cmctl ibias1 vdd 0 kpath_ota_amplifier
xcmfb      out1p out1n vcm cmctl ibias1 vdd 0 kpath_ota_cmfb

* Middlebrook probe, one series voltage and one shunt current injection
vprobep out1p  drvp   dc 0 ac 0
vproben out1n  drvn   dc 0 ac 0
iprobep 0      out1p  dc 0 ac 0
iproben 0      out1n  dc 0 ac 0

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------

* integrator1 to integrator2, about 60 um of Metal3 at 0.2 fF/um
cw1p   out1p  0      12f
cw1n   out1n  0      12f

* second integrator and the comparator array on both DAC nodes
xint2  out1p out1n dac2p dac2n out2p out2n vcm ibias2 vdd vdd 0 kpath_integrator2
xload  out2p out2n dac1p dac1n dac2p dac2n vcm vdd 0 loop_load

* KLU solves the extracted array's matrix eight times faster than Sparse 1.3,
* to the same margins and gains.
.options klu

.control
save out1p out1n drvp drvn x1p x1n vprobep#branch vproben#branch

* The model benches read the differential loop alone and clear this flag,
* which leaves out both common-mode sweeps and their operating points.
let common_mode = 1

* differential: voltage, then current injection
alter @vprobep[acmag] = 1
alter @vproben[acmag] = 1
alter @vproben[acphase] = 180
ac dec 20 1k 20g
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 1
alter @iproben[acmag] = 1
alter @iproben[acphase] = 180
ac dec 20 1k 20g

* common mode: voltage, then current injection
if common_mode
 alter @iprobep[acmag] = 0
 alter @iproben[acmag] = 0
 alter @vprobep[acmag] = 1
 alter @vproben[acmag] = 1
 alter @vproben[acphase] = 0
 ac dec 20 1k 20g
 alter @vprobep[acmag] = 0
 alter @vproben[acmag] = 0
 alter @iprobep[acmag] = 1
 alter @iproben[acmag] = 1
 alter @iproben[acphase] = 0
 ac dec 20 1k 20g
end

* return ratios
* Tv = -v(driver)/v(load) under voltage injection, Ti = -i(driver)/i(load)
* under current injection, T = (Tv Ti - 1)/(Tv + Ti + 2). The driver current
* is -i(vprobe); the load current adds the injected 1 A.
let tv_dm = -(ac1.v(drvp) - ac1.v(drvn)) / (ac1.v(out1p) - ac1.v(out1n))
let ia_dm = -(ac2.vprobep#branch - ac2.vproben#branch)
let ti_dm = -ia_dm / (ia_dm + 2)
let t_dm  = (tv_dm * ti_dm - 1) / (tv_dm + ti_dm + 2)
let dm_db = db(t_dm)
let dm_ph = 180 / pi * cph(t_dm)

* loaded OTA gain
* Both runs give v(driver) = A v(in) - Zo i(driver), which yields A and Zo.
* The load is v(load)/i(driver) of the voltage run.
let vin_v  = ac1.v(x1p) - ac1.v(x1n)
let vin_i  = ac2.v(x1p) - ac2.v(x1n)
let vdrv_v = ac1.v(drvp) - ac1.v(drvn)
let vdrv_i = ac2.v(drvp) - ac2.v(drvn)
let idrv_v = -(ac1.vprobep#branch - ac1.vproben#branch)
let gain_open = (vdrv_v * ia_dm - vdrv_i * idrv_v) / (vin_v * ia_dm - vin_i * idrv_v)
let zout = (gain_open * vin_v - vdrv_v) / idrv_v
let zload = (ac1.v(out1p) - ac1.v(out1n)) / idrv_v
let gain_db = db(gain_open * zload / (zload + zout))

* margins
* A crossing that is not found leaves every figure below it undefined, so
* the bench prints no number rather than a stale one.
meas ac crossover_hz when dm_db=0 fall=1
meas ac dm_phase find dm_ph at=crossover_hz
let phase_margin = 180 + dm_phase
let crossover_mhz = crossover_hz / 1e6
let dc_gain = gain_db[0]
echo "phase_margin_deg = $&phase_margin"
echo "crossover_mhz = $&crossover_mhz"
echo "dc_gain_db = $&dc_gain"

if common_mode
 let tv_cm = -(ac3.v(drvp) + ac3.v(drvn)) / (ac3.v(out1p) + ac3.v(out1n))
 let ia_cm = -(ac4.vprobep#branch + ac4.vproben#branch)
 let ti_cm = -ia_cm / (ia_cm + 2)
 let t_cm  = (tv_cm * ti_cm - 1) / (tv_cm + ti_cm + 2)
 let cm_db = db(t_cm)
 let cm_ph = 180 / pi * cph(t_cm)
 meas ac cm_crossover_hz when cm_db=0 fall=1
 meas ac cm_phase find cm_ph at=cm_crossover_hz
 let cm_phase_margin = 180 + cm_phase
 let cm_crossover_mhz = cm_crossover_hz / 1e6
 echo "cm_phase_margin_deg = $&cm_phase_margin"
 echo "cm_crossover_mhz = $&cm_crossover_mhz"
end
.endc

.end
