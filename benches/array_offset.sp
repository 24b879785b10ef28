array offset search on the eight paths
* ==============================================================================
* array_offset.sp : input offset of each comparator path
* ==============================================================================

.options klu

* ------------------------------------------------------------------------------
* Timing and inputs
* ------------------------------------------------------------------------------

* Each run is one frame in which path n decides once, at its clock edge
* tstart + n Ts. The differential input holds level vtrial_n from 1.5 ns before
* that edge until 1.5 ns before the next path's edge, so every path sees its
* own trial level and the search moves all eight at once.

.param ts      = 3.125n
.param tframe  = {8*ts}
.param tstart  = 1n
.param tedge   = 50p
.param tlead   = 1.5n
.param tramp   = 0.2n
.param vcm     = 0.60
.param vtrial0 = 0
.param vtrial1 = 0
.param vtrial2 = 0
.param vtrial3 = 0
.param vtrial4 = 0
.param vtrial5 = 0
.param vtrial6 = 0
.param vtrial7 = 0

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
rd2p     dac2p  vg     91.14k
rd2n     dac2n  vg     91.14k

* second integrator output, one level for each path
vinpsrc  inps   0      pwl(0 {vcm+vtrial0/2}
+ {tstart+1*ts-tlead-tramp/2} {vcm+vtrial0/2}
+ {tstart+1*ts-tlead+tramp/2} {vcm+vtrial1/2}
+ {tstart+2*ts-tlead-tramp/2} {vcm+vtrial1/2}
+ {tstart+2*ts-tlead+tramp/2} {vcm+vtrial2/2}
+ {tstart+3*ts-tlead-tramp/2} {vcm+vtrial2/2}
+ {tstart+3*ts-tlead+tramp/2} {vcm+vtrial3/2}
+ {tstart+4*ts-tlead-tramp/2} {vcm+vtrial3/2}
+ {tstart+4*ts-tlead+tramp/2} {vcm+vtrial4/2}
+ {tstart+5*ts-tlead-tramp/2} {vcm+vtrial4/2}
+ {tstart+5*ts-tlead+tramp/2} {vcm+vtrial5/2}
+ {tstart+6*ts-tlead-tramp/2} {vcm+vtrial5/2}
+ {tstart+6*ts-tlead+tramp/2} {vcm+vtrial6/2}
+ {tstart+7*ts-tlead-tramp/2} {vcm+vtrial6/2}
+ {tstart+7*ts-tlead+tramp/2} {vcm+vtrial7/2})
vinnsrc  inns   0      pwl(0 {vcm-vtrial0/2}
+ {tstart+1*ts-tlead-tramp/2} {vcm-vtrial0/2}
+ {tstart+1*ts-tlead+tramp/2} {vcm-vtrial1/2}
+ {tstart+2*ts-tlead-tramp/2} {vcm-vtrial1/2}
+ {tstart+2*ts-tlead+tramp/2} {vcm-vtrial2/2}
+ {tstart+3*ts-tlead-tramp/2} {vcm-vtrial2/2}
+ {tstart+3*ts-tlead+tramp/2} {vcm-vtrial3/2}
+ {tstart+4*ts-tlead-tramp/2} {vcm-vtrial3/2}
+ {tstart+4*ts-tlead+tramp/2} {vcm-vtrial4/2}
+ {tstart+5*ts-tlead-tramp/2} {vcm-vtrial4/2}
+ {tstart+5*ts-tlead+tramp/2} {vcm-vtrial5/2}
+ {tstart+6*ts-tlead-tramp/2} {vcm-vtrial5/2}
+ {tstart+6*ts-tlead+tramp/2} {vcm-vtrial6/2}
+ {tstart+7*ts-tlead-tramp/2} {vcm-vtrial6/2}
+ {tstart+7*ts-tlead+tramp/2} {vcm-vtrial7/2})
rinp     inps   inp    100
rinn     inns   inn    100

* ------------------------------------------------------------------------------
* Clocks and windows
* ------------------------------------------------------------------------------

* modulator timing, clock from n Ts for 2.5 Ts and window from (n + 0.5) Ts
.subckt path_phases ck w wb n=0
vclock   cks    0      pulse(0 {vdd} {tstart+n*ts-tedge/2} {tedge} {tedge} {2.5*ts-tedge} {tframe})
vwindow  ws     0      pulse(0 {vdd} {tstart+(n+0.5)*ts-tedge/2} {tedge} {tedge} {ts-tedge} {tframe})
vwindowb wbs    0      pulse({vdd} 0 {tstart+(n+0.5)*ts-tedge/2} {tedge} {tedge} {ts-tedge} {tframe})
rclock   cks    ck     100
rwindow  ws     w      100
rwindowb wbs    wb     100
.ends path_phases

xphases0 ck0 w0 wb0 path_phases n=0
xphases1 ck1 w1 wb1 path_phases n=1
xphases2 ck2 w2 wb2 path_phases n=2
xphases3 ck3 w3 wb3 path_phases n=3
xphases4 ck4 w4 wb4 path_phases n=4
xphases5 ck5 w5 wb5 path_phases n=5
xphases6 ck6 w6 wb6 path_phases n=6
xphases7 ck7 w7 wb7 path_phases n=7

* ------------------------------------------------------------------------------
* Array
* ------------------------------------------------------------------------------

xa inp inn ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7
+ w0 w1 w2 w3 w4 w5 w6 w7 wb0 wb1 wb2 wb3 wb4 wb5 wb6 wb7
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
* Search
* ------------------------------------------------------------------------------

* Eight halvings of +-16 mV leave a bracket of 0.125 mV around each threshold,
* on the grid of ten halvings of +-64 mV. A path whose threshold lies within
* 1 mV of +-16 mV sends the search round again over +-64 mV in ten halvings,
* and a path still at that edge fails the run.

.control
set num_threads=1
save v(vdd) v(y0) v(y1) v(y2) v(y3) v(y4) v(y5) v(y6) v(y7)

let ts     = 3.125e-9
let tstart = 1e-9
let range  = 16e-3
let steps  = 8

while 1
  let low   = -range*(vector(8)*0 + 1)
  let high  = range*(vector(8)*0 + 1)
  let trial = vector(8)*0
  let step  = 0
  while step < steps
    let trial = (low + high)/2
    foreach n 0 1 2 3 4 5 6 7
      let level = trial[$n]
      alterparam vtrial{$n} = $&level
    end
    reset
    tran 20p 25.6n
    let half = v(vdd)[0]/2
    foreach n 0 1 2 3 4 5 6 7
      let tread = tstart + $n*ts + 2.5e-9
      meas tran decision find v(y{$n}) at=$&tread
      if decision > half
        let high[$n] = trial[$n]
      else
        let low[$n] = trial[$n]
      end
    end
    let step = step + 1
  end
  let offsets = (low + high)/2
  if vecmax(abs(offsets)) < range - 1e-3
    break
  end
  if range > 32e-3
    echo "error: a comparator threshold lies outside +-64 mV"
    quit 1
  end
  let range = 64e-3
  let steps = 10
end

let offset_mv = offsets*1e3
let offset0_mv = offset_mv[0]
let offset1_mv = offset_mv[1]
let offset2_mv = offset_mv[2]
let offset3_mv = offset_mv[3]
let offset4_mv = offset_mv[4]
let offset5_mv = offset_mv[5]
let offset6_mv = offset_mv[6]
let offset7_mv = offset_mv[7]
let offset_spread_mv = vecmax(offset_mv) - vecmin(offset_mv)
echo "offset0_mv = $&offset0_mv"
echo "offset1_mv = $&offset1_mv"
echo "offset2_mv = $&offset2_mv"
echo "offset3_mv = $&offset3_mv"
echo "offset4_mv = $&offset4_mv"
echo "offset5_mv = $&offset5_mv"
echo "offset6_mv = $&offset6_mv"
echo "offset7_mv = $&offset7_mv"
echo "offset_spread_mv = $&offset_spread_mv"
.endc

.end
