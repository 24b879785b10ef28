model_comparator testbench
* ==============================================================================
* model_comparator.sp : decision to TG gate of every path and sign
* ==============================================================================

.options klu

* ------------------------------------------------------------------------------
* Timing and inputs
* ------------------------------------------------------------------------------

* The circuit of array_decision with every window held open, so that the TG
* gates follow the decision. Each frame of 8 Ts gives every path one input,
* 1 and 10 mV in turn, each of both signs and each after a decision of the
* opposite sign, so that latch memory would show. The frame's input steps
* 1.1 ns before the clock edge of path 0, after path 7 has decided. voffp and
* voffn carry each path's own offset in its slot when the model bench sets
* them, so that every path sees the same overdrive.

.param ts      = 3.125n
.param tframe  = {8*ts}
.param tstart  = 1n
.param tedge   = 50p
.param tramp   = 0.2n
.param vcm     = 0.60
.param v0      = -50m
.param v1      = 1m
.param v2      = -1m
.param v3      = 10m
.param v4      = -10m

.param tstep1 = {tstart+1*tframe-1.1n}
.param tstep2 = {tstart+2*tframe-1.1n}
.param tstep3 = {tstart+3*tframe-1.1n}
.param tstep4 = {tstart+4*tframe-1.1n}

* ------------------------------------------------------------------------------
* Supply and references
* ------------------------------------------------------------------------------

vdd      vdd    0      {vdd}

vrefpsrc vrefps 0      0.85
vrefnsrc vrefns 0      0.35
rrefp    vrefps vrefp  10
rrefn    vrefns vrefn  10

* integrator virtual grounds behind the DAC resistors
vvg      vg     0      {vcm}
rd1p     dac1p  vg     10k
rd1n     dac1n  vg     10k
rd2p     dac2p  vg     70k
rd2n     dac2n  vg     70k

* second integrator output
vinpsrc  inps   0      pwl(0 {vcm+v0/2}
+ {tstep1} {vcm+v0/2} {tstep1+tramp} {vcm+v1/2}
+ {tstep2} {vcm+v1/2} {tstep2+tramp} {vcm+v2/2}
+ {tstep3} {vcm+v2/2} {tstep3+tramp} {vcm+v3/2}
+ {tstep4} {vcm+v3/2} {tstep4+tramp} {vcm+v4/2})
vinnsrc  inns   0      pwl(0 {vcm-v0/2}
+ {tstep1} {vcm-v0/2} {tstep1+tramp} {vcm-v1/2}
+ {tstep2} {vcm-v1/2} {tstep2+tramp} {vcm-v2/2}
+ {tstep3} {vcm-v2/2} {tstep3+tramp} {vcm-v3/2}
+ {tstep4} {vcm-v3/2} {tstep4+tramp} {vcm-v4/2})
voffp    inpo   inps   dc 0
voffn    inno   inns   dc 0
rinp     inpo   inp    100
rinn     inno   inn    100

* ------------------------------------------------------------------------------
* Clocks and windows
* ------------------------------------------------------------------------------

.subckt path_clock ck n=0
vclock   cks    0      pulse(0 {vdd} {tstart+n*ts-tedge/2} {tedge} {tedge} {2.5*ts-tedge} {tframe})
rclock   cks    ck     100
.ends path_clock

xclock0 ck0 path_clock n=0
xclock1 ck1 path_clock n=1
xclock2 ck2 path_clock n=2
xclock3 ck3 path_clock n=3
xclock4 ck4 path_clock n=4
xclock5 ck5 path_clock n=5
xclock6 ck6 path_clock n=6
xclock7 ck7 path_clock n=7

vwindow  wopen  0      {vdd}
vwindowb wbopen 0      0

* ------------------------------------------------------------------------------
* Array
* ------------------------------------------------------------------------------

xa inp inn ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7
+ wopen wopen wopen wopen wopen wopen wopen wopen
+ wbopen wbopen wbopen wbopen wbopen wbopen wbopen wbopen
+ vrefp vrefn dac1p dac1n dac2p dac2n y0 y1 y2 y3 y4 y5 y6 y7 vdd 0 kpath_array

* output register inputs and their routing
cy0 y0 0 10f
cy1 y1 0 10f
cy2 y2 0 10f
cy3 y3 0 10f
cy4 y4 0 10f
cy5 y5 0 10f
cy6 y6 0 10f
cy7 y7 0 10f

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------

* A TG gate edge is the mean of the NMOS gate rising and the PMOS gate falling
* through half the supply, timed from the path's own clock edge. The fit of
* the regeneration law is made by the model bench from the printed times.

.control
set num_threads=1
* Inner nets are written out path by path, because the extracted netlist
* renames them and the renaming does not reach a name built from {$n}.
save v(vdd) v(ck0) v(ck1) v(ck2) v(ck3) v(ck4) v(ck5) v(ck6) v(ck7)
save v(xa.xunit0.outp) v(xa.xunit0.outn) v(xa.xunit0.xswitch.up) v(xa.xunit0.xswitch.upb) v(xa.xunit0.xswitch.dn) v(xa.xunit0.xswitch.dnb)
save v(xa.xunit1.outp) v(xa.xunit1.outn) v(xa.xunit1.xswitch.up) v(xa.xunit1.xswitch.upb) v(xa.xunit1.xswitch.dn) v(xa.xunit1.xswitch.dnb)
save v(xa.xunit2.outp) v(xa.xunit2.outn) v(xa.xunit2.xswitch.up) v(xa.xunit2.xswitch.upb) v(xa.xunit2.xswitch.dn) v(xa.xunit2.xswitch.dnb)
save v(xa.xunit3.outp) v(xa.xunit3.outn) v(xa.xunit3.xswitch.up) v(xa.xunit3.xswitch.upb) v(xa.xunit3.xswitch.dn) v(xa.xunit3.xswitch.dnb)
save v(xa.xunit4.outp) v(xa.xunit4.outn) v(xa.xunit4.xswitch.up) v(xa.xunit4.xswitch.upb) v(xa.xunit4.xswitch.dn) v(xa.xunit4.xswitch.dnb)
save v(xa.xunit5.outp) v(xa.xunit5.outn) v(xa.xunit5.xswitch.up) v(xa.xunit5.xswitch.upb) v(xa.xunit5.xswitch.dn) v(xa.xunit5.xswitch.dnb)
save v(xa.xunit6.outp) v(xa.xunit6.outn) v(xa.xunit6.xswitch.up) v(xa.xunit6.xswitch.upb) v(xa.xunit6.xswitch.dn) v(xa.xunit6.xswitch.dnb)
save v(xa.xunit7.outp) v(xa.xunit7.outn) v(xa.xunit7.xswitch.up) v(xa.xunit7.xswitch.upb) v(xa.xunit7.xswitch.dn) v(xa.xunit7.xswitch.dnb)

* ends 2.5 ns after the last clock edge of frame 4
tran 20p 126n 0 100p

let outp0 = v(xa.xunit0.outp)
let outp1 = v(xa.xunit1.outp)
let outp2 = v(xa.xunit2.outp)
let outp3 = v(xa.xunit3.outp)
let outp4 = v(xa.xunit4.outp)
let outp5 = v(xa.xunit5.outp)
let outp6 = v(xa.xunit6.outp)
let outp7 = v(xa.xunit7.outp)

let outn0 = v(xa.xunit0.outn)
let outn1 = v(xa.xunit1.outn)
let outn2 = v(xa.xunit2.outn)
let outn3 = v(xa.xunit3.outn)
let outn4 = v(xa.xunit4.outn)
let outn5 = v(xa.xunit5.outn)
let outn6 = v(xa.xunit6.outn)
let outn7 = v(xa.xunit7.outn)

let up0 = v(xa.xunit0.xswitch.up)
let up1 = v(xa.xunit1.xswitch.up)
let up2 = v(xa.xunit2.xswitch.up)
let up3 = v(xa.xunit3.xswitch.up)
let up4 = v(xa.xunit4.xswitch.up)
let up5 = v(xa.xunit5.xswitch.up)
let up6 = v(xa.xunit6.xswitch.up)
let up7 = v(xa.xunit7.xswitch.up)

let upb0 = v(xa.xunit0.xswitch.upb)
let upb1 = v(xa.xunit1.xswitch.upb)
let upb2 = v(xa.xunit2.xswitch.upb)
let upb3 = v(xa.xunit3.xswitch.upb)
let upb4 = v(xa.xunit4.xswitch.upb)
let upb5 = v(xa.xunit5.xswitch.upb)
let upb6 = v(xa.xunit6.xswitch.upb)
let upb7 = v(xa.xunit7.xswitch.upb)

let dn0 = v(xa.xunit0.xswitch.dn)
let dn1 = v(xa.xunit1.xswitch.dn)
let dn2 = v(xa.xunit2.xswitch.dn)
let dn3 = v(xa.xunit3.xswitch.dn)
let dn4 = v(xa.xunit4.xswitch.dn)
let dn5 = v(xa.xunit5.xswitch.dn)
let dn6 = v(xa.xunit6.xswitch.dn)
let dn7 = v(xa.xunit7.xswitch.dn)

let dnb0 = v(xa.xunit0.xswitch.dnb)
let dnb1 = v(xa.xunit1.xswitch.dnb)
let dnb2 = v(xa.xunit2.xswitch.dnb)
let dnb3 = v(xa.xunit3.xswitch.dnb)
let dnb4 = v(xa.xunit4.xswitch.dnb)
let dnb5 = v(xa.xunit5.xswitch.dnb)
let dnb6 = v(xa.xunit6.xswitch.dnb)
let dnb7 = v(xa.xunit7.xswitch.dnb)

let half = v(vdd)[0]/2
let ts = 3.125e-9
let tframe = 8*ts
let tstart = 1e-9
let errors = 0

let k = 1
foreach level 1 10
 let sign = 1
 foreach gate up dn
  foreach n 0 1 2 3 4 5 6 7
   let tfrom = tstart + k*tframe + $n*ts - 0.5e-9
   meas tran clock_time when v(ck{$n})=$&half rise=1 td=$&tfrom
   let tsample = clock_time + 2.5e-9
   meas tran vplus find outp{$n} at=$&tsample
   meas tran vminus find outn{$n} at=$&tsample
   if sign*(vplus - vminus) < 0
    let errors = errors + 1
   end
   let on_time = 0
   let onb_time = 0
   meas tran on_time when {$gate}{$n}=$&half rise=1 td=$&clock_time
   meas tran onb_time when {$gate}b{$n}=$&half fall=1 td=$&clock_time
   let gate_time = (on_time + onb_time)/2 - clock_time
   if gate_time < 0 | gate_time > 2.5e-9
    let errors = errors + 1
   end
   let gate_ps = gate_time*1e12
   echo "{$gate}{$n}_{$level}mv_ps = $&gate_ps"
  end
  let sign = -1
  let k = k + 1
 end
end

let decision_errors = errors
echo "decision_errors = $&decision_errors"
.endc

.end
