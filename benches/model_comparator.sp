model_comparator testbench
* ==============================================================================
* model_comparator.sp : path 0 decision delay at 1 mV and 0.1 mV
* ==============================================================================

.options klu

* ------------------------------------------------------------------------------
* Timing and inputs
* ------------------------------------------------------------------------------

* The circuit of array_decision with only path 0 clocked, every 3 Ts, which
* gives the model's delay law at a fraction of the eight-path run. Each small
* input follows a large one of the opposite sign, so latch memory would show.
* The window of path 0 stays open, so that the TG gates follow the decision.

.param ts      = 3.125n
.param tperiod = {3*ts}
.param tstart  = 1n
.param tedge   = 50p
.param tramp   = 0.2n
.param vcm     = 0.60
.param v0      = 50m
.param v1      = -1m
.param v2      = -50m
.param v3      = 1m
.param v4      = 50m
.param v5      = -0.1m

* the input steps 1.1 ns before each clock edge, after the previous reset
.param tstep1  = {tstart+1*tperiod-1.1n}
.param tstep2  = {tstart+2*tperiod-1.1n}
.param tstep3  = {tstart+3*tperiod-1.1n}
.param tstep4  = {tstart+4*tperiod-1.1n}
.param tstep5  = {tstart+5*tperiod-1.1n}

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
+ {tstep4} {vcm+v3/2} {tstep4+tramp} {vcm+v4/2}
+ {tstep5} {vcm+v4/2} {tstep5+tramp} {vcm+v5/2})
vinnsrc  inns   0      pwl(0 {vcm-v0/2}
+ {tstep1} {vcm-v0/2} {tstep1+tramp} {vcm-v1/2}
+ {tstep2} {vcm-v1/2} {tstep2+tramp} {vcm-v2/2}
+ {tstep3} {vcm-v2/2} {tstep3+tramp} {vcm-v3/2}
+ {tstep4} {vcm-v3/2} {tstep4+tramp} {vcm-v4/2}
+ {tstep5} {vcm-v4/2} {tstep5+tramp} {vcm-v5/2})
rinp     inps   inp    100
rinn     inns   inn    100

* ------------------------------------------------------------------------------
* Clocks and windows
* ------------------------------------------------------------------------------

vclock   cks    0      pulse(0 {vdd} {tstart-tedge/2} {tedge} {tedge} {2.5*ts-tedge} {tperiod})
rclock   cks    ck0    100
vwindow  w0     0      {vdd}
vwindowb wb0    0      0
vidle    idle   0      0
vidleb   idleb  0      {vdd}

* ------------------------------------------------------------------------------
* Array
* ------------------------------------------------------------------------------

xa inp inn ck0 idle idle idle idle idle idle idle
+ w0 idle idle idle idle idle idle idle wb0 idleb idleb idleb idleb idleb idleb idleb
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

.control
set num_threads=1
save v(vdd) v(ck0) v(y0)
save v(xa.xunit0.outp) v(xa.xunit0.outn) v(xa.xunit0.xswitch.up) v(xa.xunit0.xswitch.dn)
tran 20p 57n 0 100p

let outp = v(xa.xunit0.outp)
let outn = v(xa.xunit0.outn)
let up = v(xa.xunit0.xswitch.up)
let dn = v(xa.xunit0.xswitch.dn)
let half = v(vdd)[0]/2
let tstart = 1e-9
let tperiod = 9.375e-9
let delay_1mv = 0
let delay_0p1mv = 0
let tg_1mv = 0
let errors = 0

foreach k 1 3 5
  let tfrom = tstart+$k*tperiod-0.5e-9
  meas tran tclock when v(ck0)=$&half rise=1 td=$&tfrom
  let tsample = tclock+2.5e-9
  meas tran vplus find outp at=$&tsample
  meas tran vminus find outn at=$&tsample
  if vplus > vminus
    meas tran twinner when outp=$&half rise=1 td=$&tfrom
    meas tran tgate when up=$&half rise=1 td=$&tfrom
  else
    meas tran twinner when outn=$&half rise=1 td=$&tfrom
    meas tran tgate when dn=$&half rise=1 td=$&tfrom
  end
  * frame 3 is positive, frames 1 and 5 negative
  if $k = 3
    if vplus < vminus
      let errors = errors+1
    end
  else
    if vplus > vminus
      let errors = errors+1
    end
  end
  let delay = twinner-tclock
  if $k = 5
    let delay_0p1mv = delay
  else
    if delay > delay_1mv
      let delay_1mv = delay
      let tg_1mv = tgate-tclock
    end
  end
end

let delay_ns = delay_1mv*1e9
let delay_0p1mv_ns = delay_0p1mv*1e9
let clk_to_tg_ns = tg_1mv*1e9
let decision_errors = errors
echo "delay_ns = $&delay_ns"
echo "delay_0p1mv_ns = $&delay_0p1mv_ns"
echo "clk_to_tg_ns = $&clk_to_tg_ns"
echo "decision_errors = $&decision_errors"
.endc

.end
