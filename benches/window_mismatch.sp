phase generator windows with mismatch
* ==============================================================================
* window_mismatch.sp : TG gate windows of one mismatch sample
* ==============================================================================

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------

* The counter is emulated on the falling clock edges k*h. Output q_j rises on
* edge j + 1 + 16 m and falls eight edges later, each bit with its own skew and
* every falling output 25 ps later than a rising one. en is high from the
* start, so the reset state is what the first clock edge captures.

.param h        = 1.5625n
.param q_delay  = 150p
.param q_slow   = 25p
.param skew0    = 0p
.param skew1    = 40p
.param skew2    = 10p
.param skew3    = 70p
.param skew4    = 20p
.param skew5    = 60p
.param skew6    = 30p
.param skew7    = 50p

* A 1 Tohm shunt on every node keeps the matrix factorisation from slowing down
* threefold at -40 C, and draws 1 pA per volt.
.option rshunt=1e12
* KLU takes about a tenth less time than Sparse. At reltol 1e-4 either solver
* leaves about 0.4 ps rms of numerical error on the eight nominal widths at
* ss_cold, against 0.05 ps at 1e-5, which costs twice the time.
.options klu

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------

vdd      vdd     0       {vdd}

* clock rises at (k + 0.5) h and falls at k h, 50 ps edges through 50 ohm
vclk     clksrc  0       pulse(0 {vdd} {h/2-25p} 50p 50p {h/2-50p} {h})
rclk     clksrc  clk     50

* counter outputs through 50 ohm
vq0      q0src   0       pulse(0 {vdd} {1*h+q_delay+skew0-25p} 50p 50p {8*h+q_slow-50p} {16*h})
vq1      q1src   0       pulse(0 {vdd} {2*h+q_delay+skew1-25p} 50p 50p {8*h+q_slow-50p} {16*h})
vq2      q2src   0       pulse(0 {vdd} {3*h+q_delay+skew2-25p} 50p 50p {8*h+q_slow-50p} {16*h})
vq3      q3src   0       pulse(0 {vdd} {4*h+q_delay+skew3-25p} 50p 50p {8*h+q_slow-50p} {16*h})
vq4      q4src   0       pulse(0 {vdd} {5*h+q_delay+skew4-25p} 50p 50p {8*h+q_slow-50p} {16*h})
vq5      q5src   0       pulse(0 {vdd} {6*h+q_delay+skew5-25p} 50p 50p {8*h+q_slow-50p} {16*h})
vq6      q6src   0       pulse(0 {vdd} {7*h+q_delay+skew6-25p} 50p 50p {8*h+q_slow-50p} {16*h})
vq7      q7src   0       pulse(0 {vdd} {8*h+q_delay+skew7-25p} 50p 50p {8*h+q_slow-50p} {16*h})
ven      ensrc   0       dc {vdd}
rq0      q0src   q0      50
rq1      q1src   q1      50
rq2      q2src   q2      50
rq3      q3src   q3      50
rq4      q4src   q4      50
rq5      q5src   q5      50
rq6      q6src   q6      50
rq7      q7src   q7      50
ren      ensrc   en      50

* ------------------------------------------------------------------------------
* Phase generator and array
* ------------------------------------------------------------------------------

xdut clk en q0 q1 q2 q3 q4 q5 q6 q7 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7
+ w0 w1 w2 w3 w4 w5 w6 w7 wb0 wb1 wb2 wb3 wb4 wb5 wb6 wb7 vdd 0 kpath_phase_generator

* The array is the load of every clock and window line. Its input is 20 mV
* above zero until path 1 has decided in the second frame and 20 mV below it
* after, so every path steers its up gates in one window and its dn gates in
* the next.
xa inp inn ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7
+ w0 w1 w2 w3 w4 w5 w6 w7 wb0 wb1 wb2 wb3 wb4 wb5 wb6 wb7
+ vrefp vrefn dac1p dac1n dac2p dac2n y0 y1 y2 y3 y4 y5 y6 y7 vdd 0 kpath_array

* references
vrefpsrc vrefps  0       0.85
vrefnsrc vrefns  0       0.35
rrefp    vrefps  vrefp   10
rrefn    vrefns  vrefn   10

* integrator virtual grounds behind the DAC resistors
vvg      vg      0       0.6
rd1p     dac1p   vg      10k
rd1n     dac1n   vg      10k
rd2p     dac2p   vg      91.14k
rd2n     dac2n   vg      91.14k

* second integrator output, sign changed at 20.75 h
vinpsrc  inps    0       pwl(0 0.61 {20.75*h} 0.61 {20.75*h+0.2n} 0.59)
vinnsrc  inns    0       pwl(0 0.59 {20.75*h} 0.59 {20.75*h+0.2n} 0.61)
rinp     inps    inp     100
rinn     inns    inn     100

* output register inputs and their routing
cy0      y0      0       10f
cy1      y1      0       10f
cy2      y2      0       10f
cy3      y3      0       10f
cy4      y4      0       10f
cy5      y5      0       10f
cy6      y6      0       10f
cy7      y7      0       10f

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

* Every edge is taken where the TG gate crosses half the supply. A window's
* opening is the mean of its NMOS gate rising and its PMOS gate falling, which
* each switch one half of the differential DAC, and its closing the mean of the
* reverse edges. Both are timed from the rising clock of the same path at the
* array, the edge on which its comparator samples. Paths 2 to 7 decide up in
* the first frame and dn in the second, paths 0 and 1 one frame later, because
* their first windows start from the reset state. Widths, and window centres on
* the common grid (below), are printed against the mean of the sixteen, because
* a shift common to every path is a delay of the whole loop, which the model
* takes from the opening and closing times.

.control
set num_threads=1
* Inner nets are written out path by path, because the extracted netlist
* renames them and the renaming does not reach a name built from {$n}.
save v(vdd) v(w0) v(w1) v(w2) v(w3) v(w4) v(w5) v(w6) v(w7)
+ v(ck0) v(ck1) v(ck2) v(ck3) v(ck4) v(ck5) v(ck6) v(ck7)
save v(xa.xunit0.xswitch.up) v(xa.xunit0.xswitch.upb) v(xa.xunit0.xswitch.dn) v(xa.xunit0.xswitch.dnb)
save v(xa.xunit1.xswitch.up) v(xa.xunit1.xswitch.upb) v(xa.xunit1.xswitch.dn) v(xa.xunit1.xswitch.dnb)
save v(xa.xunit2.xswitch.up) v(xa.xunit2.xswitch.upb) v(xa.xunit2.xswitch.dn) v(xa.xunit2.xswitch.dnb)
save v(xa.xunit3.xswitch.up) v(xa.xunit3.xswitch.upb) v(xa.xunit3.xswitch.dn) v(xa.xunit3.xswitch.dnb)
save v(xa.xunit4.xswitch.up) v(xa.xunit4.xswitch.upb) v(xa.xunit4.xswitch.dn) v(xa.xunit4.xswitch.dnb)
save v(xa.xunit5.xswitch.up) v(xa.xunit5.xswitch.upb) v(xa.xunit5.xswitch.dn) v(xa.xunit5.xswitch.dnb)
save v(xa.xunit6.xswitch.up) v(xa.xunit6.xswitch.upb) v(xa.xunit6.xswitch.dn) v(xa.xunit6.xswitch.dnb)
save v(xa.xunit7.xswitch.up) v(xa.xunit7.xswitch.upb) v(xa.xunit7.xswitch.dn) v(xa.xunit7.xswitch.dnb)

let h  = 1.5625e-9
let ts = 2*h

* ends after the dn window of path 1 in the third frame
tran 10p 61n 0 40p
let half = v(vdd)[1]/2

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

* gate edges of each path and sign, index 2 n for up and 2 n + 1 for dn
let opens   = vector(16)
let closes  = vector(16)
let clocks  = vector(16)
let skews   = vector(16)
let sign = 0
foreach gate up dn
 foreach n 0 1 2 3 4 5 6 7
  let frame = sign
  if $n < 2
   let frame = sign + 1
  end
  let from = (2*$n + 2 + 16*frame)*h
  meas tran window_time when v(w{$n})=$&half rise=1 td=$&from
  let from = window_time - 1.5*h
  meas tran clock_time when v(ck{$n})=$&half rise=1 td=$&from
  let from = window_time - h
  meas tran on_time when {$gate}{$n}=$&half rise=1 td=$&from
  meas tran onb_time when {$gate}b{$n}=$&half fall=1 td=$&from
  meas tran off_time when {$gate}{$n}=$&half fall=1 td=$&on_time
  meas tran offb_time when {$gate}b{$n}=$&half rise=1 td=$&onb_time
  let index = 2*$n + sign
  let opens[index]  = (on_time + onb_time)/2 - clock_time
  let closes[index] = (off_time + offb_time)/2 - clock_time
  let clocks[index] = clock_time - (2*$n + 16*frame)*h
  let skews[index]  = abs(on_time - onb_time)
  if abs(off_time - offb_time) > skews[index]
   let skews[index] = abs(off_time - offb_time)
  end
  let open_ps  = opens[index]*1e12
  let close_ps = closes[index]*1e12
  echo "{$gate}{$n}_open_ps = $&open_ps"
  echo "{$gate}{$n}_close_ps = $&close_ps"
 end
 let sign = sign + 1
end

* An edge outside its slot means a wrong decision or a lost window, so the
* spreads are then left unprinted and their rows fail.
let widths  = closes - opens
let centres = (closes + opens)/2
let lost = 0
let index = 0
while index < 16
 if opens[index] < h/2 | opens[index] > 2*h | widths[index] < 0.8*ts | widths[index] > 1.2*ts
  let lost = lost + 1
 end
 let index = index + 1
end
let lost_edges = lost
echo "lost_edges = $&lost_edges"

* widths and centres about their means
let width_deviations  = (widths - mean(widths))*1e12
* A centre on the common grid is its time from its own clock edge plus that
* clock's offset from the mean of the eight: the boundary as the DAC sees it.
* The clock offset alone moves the path's sampling instant, which the loop
* shapes, and is printed apart.
let clock_deviations  = (clocks - mean(clocks))*1e12
let centre_deviations = (centres + clocks - mean(centres + clocks))*1e12
let sign = 0
foreach gate up dn
 foreach n 0 1 2 3 4 5 6 7
  let index = 2*$n + sign
  let width_ps    = width_deviations[index]
  let boundary_ps = centre_deviations[index]
  echo "{$gate}{$n}_width_ps = $&width_ps"
  echo "{$gate}{$n}_boundary_ps = $&boundary_ps"
  let clock_ps = clock_deviations[index]
  echo "{$gate}{$n}_clock_ps = $&clock_ps"
 end
 let sign = sign + 1
end

let width_rms_ps       = sqrt(mean(width_deviations^2))
let boundary_rms_ps    = sqrt(mean(centre_deviations^2))
let width_spread_ps    = vecmax(width_deviations) - vecmin(width_deviations)
let boundary_spread_ps = vecmax(centre_deviations) - vecmin(centre_deviations)
let mean_width_ps      = mean(widths)*1e12
let mean_open_ps       = mean(opens)*1e12
let gate_skew_ps       = vecmax(skews)*1e12
let clock_skew_rms_ps  = sqrt(mean((clocks - mean(clocks))^2))*1e12
if lost = 0
 echo "width_rms_ps = $&width_rms_ps"
 echo "boundary_rms_ps = $&boundary_rms_ps"
end
echo "width_spread_ps = $&width_spread_ps"
echo "boundary_spread_ps = $&boundary_spread_ps"
echo "mean_width_ps = $&mean_width_ps"
echo "mean_open_ps = $&mean_open_ps"
echo "gate_skew_ps = $&gate_skew_ps"
echo "clock_skew_rms_ps = $&clock_skew_rms_ps"
.endc

.end
