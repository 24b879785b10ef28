phase generator windows with mismatch
* ==============================================================================
* window_mismatch.sp : window widths and boundaries of one mismatch sample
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

* The array is the load of every clock and window line. Its input sits 20 mV
* above zero, so every path decides and steers its up gates in each window.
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

* second integrator output
vinpsrc  inps    0       0.61
vinnsrc  inns    0       0.59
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

* Windows w2 to w7 are taken from the first frame and w0 and w1 from the
* second, whose closing phases rose in the first capture. Widths and
* boundaries are printed against the mean of the eight, because a shift common
* to every path is only a delay of the whole loop.

.control
set num_threads=1
save v(vdd) v(w0) v(w1) v(w2) v(w3) v(w4) v(w5) v(w6) v(w7)
+ v(wb0) v(wb1) v(wb2) v(wb3) v(wb4) v(wb5) v(wb6) v(wb7)

let h  = 1.5625e-9
let ts = 2*h

tran 10p 37n 0 40p
let half = v(vdd)[1]/2

* window edges
let opens  = vector(8)
let closes = vector(8)
let nexts  = vector(8)
let frames = 0*vector(8)
let n = 0
foreach line w0 w1 w2 w3 w4 w5 w6 w7
  if n < 2
    let frames[n] = 1
  end
  let from = (2*n + 2 + 16*frames[n])*h
  meas tran open_time when v($line)=$&half rise=1 td=$&from
  meas tran close_time when v($line)=$&half fall=1 td=$&open_time
  let opens[n]  = open_time
  let closes[n] = close_time
  let n = n + 1
end
let n = 0
foreach line w1 w2 w3 w4 w5 w6 w7 w0
  let from = closes[n] - h/2
  meas tran next_time when v($line)=$&half rise=1 td=$&from
  let nexts[n] = next_time
  let n = n + 1
end

* complements against their windows
let skews = vector(16)
let n = 0
foreach line wb0 wb1 wb2 wb3 wb4 wb5 wb6 wb7
  let from = opens[n] - h/2
  meas tran fall_time when v($line)=$&half fall=1 td=$&from
  let from = closes[n] - h/2
  meas tran rise_time when v($line)=$&half rise=1 td=$&from
  let skews[2*n]   = fall_time - opens[n]
  let skews[2*n+1] = rise_time - closes[n]
  let n = n + 1
end

* widths and boundaries about their means
let widths     = closes - opens
let boundaries = (closes + nexts)/2 - vector(8)*ts - frames*16*h
let width_deviations    = (widths - mean(widths))*1e12
let boundary_deviations = (boundaries - mean(boundaries))*1e12

let w0_width_ps    = width_deviations[0]
let w1_width_ps    = width_deviations[1]
let w2_width_ps    = width_deviations[2]
let w3_width_ps    = width_deviations[3]
let w4_width_ps    = width_deviations[4]
let w5_width_ps    = width_deviations[5]
let w6_width_ps    = width_deviations[6]
let w7_width_ps    = width_deviations[7]
let w0_boundary_ps = boundary_deviations[0]
let w1_boundary_ps = boundary_deviations[1]
let w2_boundary_ps = boundary_deviations[2]
let w3_boundary_ps = boundary_deviations[3]
let w4_boundary_ps = boundary_deviations[4]
let w5_boundary_ps = boundary_deviations[5]
let w6_boundary_ps = boundary_deviations[6]
let w7_boundary_ps = boundary_deviations[7]

let width_rms_ps       = sqrt(mean(width_deviations^2))
let boundary_rms_ps    = sqrt(mean(boundary_deviations^2))
let width_spread_ps    = vecmax(width_deviations) - vecmin(width_deviations)
let boundary_spread_ps = vecmax(boundary_deviations) - vecmin(boundary_deviations)
let mean_width_ps      = mean(widths)*1e12
let wb_skew_ps         = vecmax(abs(skews))*1e12
echo "w0_width_ps = $&w0_width_ps"
echo "w1_width_ps = $&w1_width_ps"
echo "w2_width_ps = $&w2_width_ps"
echo "w3_width_ps = $&w3_width_ps"
echo "w4_width_ps = $&w4_width_ps"
echo "w5_width_ps = $&w5_width_ps"
echo "w6_width_ps = $&w6_width_ps"
echo "w7_width_ps = $&w7_width_ps"
echo "w0_boundary_ps = $&w0_boundary_ps"
echo "w1_boundary_ps = $&w1_boundary_ps"
echo "w2_boundary_ps = $&w2_boundary_ps"
echo "w3_boundary_ps = $&w3_boundary_ps"
echo "w4_boundary_ps = $&w4_boundary_ps"
echo "w5_boundary_ps = $&w5_boundary_ps"
echo "w6_boundary_ps = $&w6_boundary_ps"
echo "w7_boundary_ps = $&w7_boundary_ps"
echo "width_rms_ps = $&width_rms_ps"
echo "boundary_rms_ps = $&boundary_rms_ps"
echo "width_spread_ps = $&width_spread_ps"
echo "boundary_spread_ps = $&boundary_spread_ps"
echo "mean_width_ps = $&mean_width_ps"
echo "wb_skew_ps = $&wb_skew_ps"
.endc

.end
