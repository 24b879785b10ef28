phase generator capture window at its clock pin
* ==============================================================================
* retime_window.sp : setup and hold of the retiming flip-flops
* ==============================================================================

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------

* The clock rises at (k + 0.5) h. Every q bit gets its own piecewise-linear
* waveform from the control section, so seven arrival times are tried in each
* run while bit 0 keeps the normal counter timing as the reference.

.param h = 1.5625n

* A 1 Tohm shunt on every node keeps the matrix factorisation from slowing down
* threefold at -40 C, and draws 1 pA per volt.
.option rshunt=1e12
.options klu

vdd      vdd     0       {vdd}
vclk     clksrc  0       pulse(0 {vdd} {h/2-25p} 50p 50p {h/2-50p} {h})
rclk     clksrc  clk     50
ven      ensrc   0       dc {vdd}
ren      ensrc   en      50

vq0      q0src   0       pwl(0 0 1 0)
vq1      q1src   0       pwl(0 0 1 0)
vq2      q2src   0       pwl(0 0 1 0)
vq3      q3src   0       pwl(0 0 1 0)
vq4      q4src   0       pwl(0 0 1 0)
vq5      q5src   0       pwl(0 0 1 0)
vq6      q6src   0       pwl(0 0 1 0)
vq7      q7src   0       pwl(0 0 1 0)
rq0      q0src   q0      50
rq1      q1src   q1      50
rq2      q2src   q2      50
rq3      q3src   q3      50
rq4      q4src   q4      50
rq5      q5src   q5      50
rq6      q6src   q6      50
rq7      q7src   q7      50

* ------------------------------------------------------------------------------
* Phase generator and loads
* ------------------------------------------------------------------------------

xdut clk en q0 q1 q2 q3 q4 q5 q6 q7 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7
+ w0 w1 w2 w3 w4 w5 w6 w7 wb0 wb1 wb2 wb3 wb4 wb5 wb6 wb7 vdd 0 kpath_phase_generator

* Capacitors stand in for the array, whose loads the flip-flops under test never
* see.
cck0     ck0     0       80f
cck1     ck1     0       80f
cck2     ck2     0       80f
cck3     ck3     0       80f
cck4     ck4     0       80f
cck5     ck5     0       80f
cck6     ck6     0       80f
cck7     ck7     0       80f
cw0      w0      0       70f
cw1      w1      0       70f
cw2      w2      0       70f
cw3      w3      0       70f
cw4      w4      0       70f
cw5      w5      0       70f
cw6      w6      0       70f
cw7      w7      0       70f
cwb0     wb0     0       70f
cwb1     wb1     0       70f
cwb2     wb2     0       70f
cwb3     wb3     0       70f
cwb4     wb4     0       70f
cwb5     wb5     0       70f
cwb6     wb6     0       70f
cwb7     wb7     0       70f

* ------------------------------------------------------------------------------
* Search
* ------------------------------------------------------------------------------

* Each run has three capture edges E1 to E3 at 1.5 h, 2.5 h and 3.5 h. theta_j
* must rise on E1, fall on E2 and rise on E3, and theta_(j+8) the other way.
* For setup, q_j changes at E1 - x, E2 - x and E3 - x. For hold, q_j rises
* half a period before E1 and changes at E1 + x and E2 + x, so it is held for
* x after E1 and after E2. A probe passes when all six of its output edges come
* no later than 2 ps after those of the reference and no extra edge appears,
* because a later phase edge would move a window boundary. Seven probes 50 ps
* apart bracket the limit, moving by six steps until one passes and the next
* fails, and seven more split that bracket.

.control
save v(vdd) v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(xdut.theta0) v(xdut.theta1) v(xdut.theta2) v(xdut.theta3)
+ v(xdut.theta4) v(xdut.theta5) v(xdut.theta6) v(xdut.theta7)
+ v(xdut.theta8) v(xdut.theta9) v(xdut.theta10) v(xdut.theta11)
+ v(xdut.theta12) v(xdut.theta13) v(xdut.theta14) v(xdut.theta15)

* Vectors that outlive a run are made before the first analysis, because
* later ones belong to the plot of the run that made them.
let h            = 1.5625e-9
let edge1        = 1.5*h
let edge2        = 2.5*h
let edge3        = 3.5*h
let reference    = h/2 - 150e-12
let coarse       = 50e-12
let tolerance    = 2e-12
let supply       = 0
let half         = 0
let results      = vector(2)
let mode         = 0
let top          = 0
let stage        = 0
let shifts       = 0
let passing      = 0
let failing      = 0
let offsets      = vector(8)
let bit          = 0
let clk_to_theta = 0

op
let supply = v(vdd)
let half   = supply/2

while mode < 2
  if mode = 0
    let top = 250e-12
  else
    let top = 450e-12
  end
  let stage = 0
  let shifts = 0
  while stage < 2

    * probes, most margin first
    if stage = 0
      let offsets = top - (vector(8) - 1)*coarse
    else
      let offsets = passing - vector(8)*(passing - failing)/8
    end
    if mode = 0
      let offsets[0] = reference
    else
      let offsets[0] = h/2 + 150e-12
    end

    let bit = 0
    foreach source vq0 vq1 vq2 vq3 vq4 vq5 vq6 vq7
      let x = offsets[bit]
      if mode = 0
        let t1 = edge1 - x
        let t2 = edge2 - x
        let t3 = edge3 - x
      else
        let t1 = edge1 - reference
        let t2 = edge1 + x
        let t3 = edge2 + x
      end
      let a1 = t1 - 25e-12
      let a2 = t1 + 25e-12
      let b1 = t2 - 25e-12
      let b2 = t2 + 25e-12
      let c1 = t3 - 25e-12
      let c2 = t3 + 25e-12
      alter $source pwl = [ 0 0 $&a1 0 $&a2 $&supply $&b1 $&supply $&b2 0 $&c1 0 $&c2 $&supply ]
      let bit = bit + 1
    end

    tran 10p 6.9n

    let from = edge1 - h/4
    meas tran clock_time when v(clk)=$&half rise=1 td=$&from

    * six output edges per bit, reference first
    let edges = vector(48)
    let bit = 0
    while bit < 8
      let partner = bit + 8
      set direct = "xdut.theta$&bit"
      set inverse = "xdut.theta$&partner"
      let cross_time = 1
      meas tran cross_time when v($direct)=$&half rise=1 td=$&clock_time
      let edges[6*bit] = cross_time
      meas tran cross_time when v($direct)=$&half fall=1 td=$&cross_time
      let edges[6*bit+1] = cross_time
      meas tran cross_time when v($direct)=$&half rise=1 td=$&cross_time
      let edges[6*bit+2] = cross_time
      let cross_time = 1
      meas tran cross_time when v($inverse)=$&half fall=1 td=$&clock_time
      let edges[6*bit+3] = cross_time
      meas tran cross_time when v($inverse)=$&half rise=1 td=$&cross_time
      let edges[6*bit+4] = cross_time
      meas tran cross_time when v($inverse)=$&half fall=1 td=$&cross_time
      let edges[6*bit+5] = cross_time
      let bit = bit + 1
    end

    * passing probes, most margin first
    let passes = 0
    let bit = 1
    while bit < 8
      let late = 0
      let k = 0
      while k < 6
        let own = edges[6*bit+k]
        let ref = edges[k]
        if own gt (ref + tolerance)
          let late = 1
        end
        if k gt 0
          if own lt (ref - tolerance)
            let late = 1
          end
        end
        let k = k + 1
      end
      if late = 1
        break
      end
      let passes = passes + 1
      let bit = bit + 1
    end

    if stage = 0
      if passes = 0
        let top = top + 6*coarse
        let shifts = shifts + 1
      else
        if passes = 7
          let top = top - 6*coarse
          let shifts = shifts + 1
        else
          let passing = offsets[passes]
          let failing = offsets[passes + 1]
          let stage = 1
        end
      end
      if shifts gt 4
        echo "error: no capture limit found within the search range"
        quit 1
      end
    else
      if passes gt 0
        let passing = offsets[passes]
      end
      let stage = 2
    end
  end

  * refer the offsets from the sources to the pins
  let clock_lag = clock_time - edge1
  let from = edge1 - h
  if mode = 0
    meas tran pin_time when v(q0)=$&half rise=1 td=$&from
    let results[0] = passing + clock_lag - (pin_time - (edge1 - reference))
  else
    meas tran pin_time when v(q0)=$&half fall=1 td=$&edge1
    let results[1] = passing + (pin_time - (edge1 + offsets[0])) - clock_lag
    let rise_delay = edges[0] - clock_time
    let fall_delay = edges[3] - clock_time
    let clk_to_theta = rise_delay
    if fall_delay gt rise_delay
      let clk_to_theta = fall_delay
    end
  end
  let mode = mode + 1
end

let setup_ns        = results[0]*1e9
let hold_ns         = results[1]*1e9
let clk_to_theta_ns = clk_to_theta*1e9
echo "setup_ns = $&setup_ns"
echo "hold_ns = $&hold_ns"
echo "clk_to_theta_ns = $&clk_to_theta_ns"
.endc

.end
