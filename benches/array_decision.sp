array_decision testbench
* ==============================================================================
* array_decision.sp : decision delay of the array at 1 mV and 0.1 mV
* ==============================================================================

.options klu

* ------------------------------------------------------------------------------
* Timing and inputs
* ------------------------------------------------------------------------------

.param ts      = 3.125n
.param tframe  = {8*ts}
.param tstart  = 1n
.param tedge   = 50p
.param tramp   = 0.2n
.param vcm     = 0.60

* Differential input of each frame. Every 1 mV and 0.1 mV decision follows one
* of the opposite sign on a larger input, so that memory in the latch would show.
.param vframe0 = 50m
.param vframe1 = -1m
.param vframe2 = 0.1m
.param vframe3 = -50m
.param vframe4 = 1m
.param vframe5 = -0.1m

* The input steps 1.1 ns before the first clock edge of each frame, after the
* last path has decided.
.param tstep1  = {tstart+1*tframe-1.1n}
.param tstep2  = {tstart+2*tframe-1.1n}
.param tstep3  = {tstart+3*tframe-1.1n}
.param tstep4  = {tstart+4*tframe-1.1n}
.param tstep5  = {tstart+5*tframe-1.1n}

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

* second integrator output
vinpsrc  inps   0      pwl(0 {vcm+vframe0/2}
+ {tstep1} {vcm+vframe0/2} {tstep1+tramp} {vcm+vframe1/2}
+ {tstep2} {vcm+vframe1/2} {tstep2+tramp} {vcm+vframe2/2}
+ {tstep3} {vcm+vframe2/2} {tstep3+tramp} {vcm+vframe3/2}
+ {tstep4} {vcm+vframe3/2} {tstep4+tramp} {vcm+vframe4/2}
+ {tstep5} {vcm+vframe4/2} {tstep5+tramp} {vcm+vframe5/2})
vinnsrc  inns   0      pwl(0 {vcm-vframe0/2}
+ {tstep1} {vcm-vframe0/2} {tstep1+tramp} {vcm-vframe1/2}
+ {tstep2} {vcm-vframe1/2} {tstep2+tramp} {vcm-vframe2/2}
+ {tstep3} {vcm-vframe2/2} {tstep3+tramp} {vcm-vframe3/2}
+ {tstep4} {vcm-vframe3/2} {tstep4+tramp} {vcm-vframe4/2}
+ {tstep5} {vcm-vframe4/2} {tstep5+tramp} {vcm-vframe5/2})
rinp     inps   inp    100
rinn     inns   inn    100

* ------------------------------------------------------------------------------
* Clocks and windows
* ------------------------------------------------------------------------------

* In frames 1 and 4 (the 1 mV frames) the window of every path already opens at
* its clock edge, so that the time from clock to TG gate shows at the gates.
* Elsewhere the window runs from (n+0.5)*Ts to (n+1.5)*Ts as in the modulator.
* The advance pulse ramps down exactly while the window pulse ramps up, so the
* sum stays at vdd. The first early window of a frame overlaps the last window
* of the frame before by half a slot, which only loads the references.
.subckt path_phases ck w wb n=0
vclock    cks   0     pulse(0 {vdd} {tstart+n*ts-tedge/2} {tedge} {tedge} {2.5*ts-tedge} {tframe})
vwindow   wmain 0     pulse(0 {vdd} {tstart+(n+0.5)*ts-tedge/2} {tedge} {tedge} {ts-tedge} {tframe})
vadvance  ws    wmain pulse(0 {vdd} {tstart+tframe+n*ts-tedge/2} {tedge} {tedge} {0.5*ts-tedge} {3*tframe})
vwindowb  wbmain 0    pulse({vdd} 0 {tstart+(n+0.5)*ts-tedge/2} {tedge} {tedge} {ts-tedge} {tframe})
vadvanceb wbs   wbmain pulse(0 {-vdd} {tstart+tframe+n*ts-tedge/2} {tedge} {tedge} {0.5*ts-tedge} {3*tframe})
rclock    cks   ck    100
rwindow   ws    w     100
rwindowb  wbs   wb    100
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
* Measurement
* ------------------------------------------------------------------------------

.control
* Inner nets are written out path by path, because the extracted netlist
* renames them and the renaming does not reach a name built from {$n}.
save i(vdd) v(vdd) v(inp) v(inn)
save v(ck0) v(ck1) v(ck2) v(ck3) v(ck4) v(ck5) v(ck6) v(ck7)
save v(y0) v(y1) v(y2) v(y3) v(y4) v(y5) v(y6) v(y7)
save v(xa.xunit0.outp) v(xa.xunit0.outn) v(xa.xunit0.xswitch.up) v(xa.xunit0.xswitch.upb) v(xa.xunit0.xswitch.dn) v(xa.xunit0.xswitch.dnb)
save v(xa.xunit1.outp) v(xa.xunit1.outn) v(xa.xunit1.xswitch.up) v(xa.xunit1.xswitch.upb) v(xa.xunit1.xswitch.dn) v(xa.xunit1.xswitch.dnb)
save v(xa.xunit2.outp) v(xa.xunit2.outn) v(xa.xunit2.xswitch.up) v(xa.xunit2.xswitch.upb) v(xa.xunit2.xswitch.dn) v(xa.xunit2.xswitch.dnb)
save v(xa.xunit3.outp) v(xa.xunit3.outn) v(xa.xunit3.xswitch.up) v(xa.xunit3.xswitch.upb) v(xa.xunit3.xswitch.dn) v(xa.xunit3.xswitch.dnb)
save v(xa.xunit4.outp) v(xa.xunit4.outn) v(xa.xunit4.xswitch.up) v(xa.xunit4.xswitch.upb) v(xa.xunit4.xswitch.dn) v(xa.xunit4.xswitch.dnb)
save v(xa.xunit5.outp) v(xa.xunit5.outn) v(xa.xunit5.xswitch.up) v(xa.xunit5.xswitch.upb) v(xa.xunit5.xswitch.dn) v(xa.xunit5.xswitch.dnb)
save v(xa.xunit6.outp) v(xa.xunit6.outn) v(xa.xunit6.xswitch.up) v(xa.xunit6.xswitch.upb) v(xa.xunit6.xswitch.dn) v(xa.xunit6.xswitch.dnb)
save v(xa.xunit7.outp) v(xa.xunit7.outn) v(xa.xunit7.xswitch.up) v(xa.xunit7.xswitch.upb) v(xa.xunit7.xswitch.dn) v(xa.xunit7.xswitch.dnb)

* ends 2.5 ns after the last clock edge of frame 5
tran 20p 152n 0 100p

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
let delay_worst = 0
let delay_0p1mv_worst = 0
let tg_worst = 0
let loser_worst = 0
let errors = 0
let kickback = 0
let vdiff = v(inp)-v(inn)

* Each path's output that is high 2.5 ns after its clock edge is timed, so that
* every measure finds its edge in its own frame, whatever the sign.
foreach k 1 2 4 5
 let vsignal = -1e-3
 if $k = 2
  let vsignal = 1e-4
 end
 if $k = 4
  let vsignal = 1e-3
 end
 if $k = 5
  let vsignal = -1e-4
 end
 let tfrom = tstart+$k*tframe-0.5e-9
 foreach n 0 1 2 3 4 5 6 7
  meas tran tclock when v(ck{$n})=$&half rise=1 td=$&tfrom
  let tsample = tclock+2.5e-9
  meas tran vplus find outp{$n} at=$&tsample
  meas tran vminus find outn{$n} at=$&tsample
  meas tran vy find v(y{$n}) at=$&tsample
  if vplus > vminus
   meas tran twinner when outp{$n}=$&half rise=1 td=$&tfrom
   meas tran vloser max outn{$n} from=$&tclock to=$&tsample
  else
   meas tran twinner when outn{$n}=$&half rise=1 td=$&tfrom
   meas tran vloser max outp{$n} from=$&tclock to=$&tsample
  end
  let delay = twinner-tclock
  if vloser > loser_worst
   let loser_worst = vloser
  end
  let right = 0
  if vsignal > 0 & vplus > half & vminus < half & vy > half
   let right = 1
  end
  if vsignal < 0 & vminus > half & vplus < half & vy < half
   let right = 1
  end
  if abs(vsignal) > 0.5e-3
   if right = 0 | delay > 2e-9
    let errors = errors+1
   end
   if delay > delay_worst
    let delay_worst = delay
   end
   if vplus > vminus
    meas tran tgate when up{$n}=$&half rise=1 td=$&tfrom
    meas tran tgateb when upb{$n}=$&half fall=1 td=$&tfrom
   else
    meas tran tgate when dn{$n}=$&half rise=1 td=$&tfrom
    meas tran tgateb when dnb{$n}=$&half fall=1 td=$&tfrom
   end
   let tg = tgate-tclock
   if tgateb-tclock > tg
    let tg = tgateb-tclock
   end
   if tg > tg_worst
    let tg_worst = tg
   end
  else
   if delay > delay_0p1mv_worst
    let delay_0p1mv_worst = delay
   end
  end
 end
 let tto = tstart+($k+1)*tframe-1.2e-9
 meas tran vdiffmax max vdiff from=$&tfrom to=$&tto
 meas tran vdiffmin min vdiff from=$&tfrom to=$&tto
 if vdiffmax-vsignal > kickback
  let kickback = vdiffmax-vsignal
 end
 if vsignal-vdiffmin > kickback
  let kickback = vsignal-vdiffmin
 end
end

* supply of the array over frames 1 to 5
let tfrom = tstart+tframe
let tto = tstart+5*tframe
meas tran isupply avg i(vdd) from=$&tfrom to=$&tto

let delay_ns = delay_worst*1e9
let delay_0p1mv_ns = delay_0p1mv_worst*1e9
let clk_to_tg_ns = tg_worst*1e9
let decision_errors = errors
let kickback_mv = kickback*1e3
let loser_peak_pct = 100*loser_worst/v(vdd)[0]
let power_uw = -isupply*v(vdd)[0]*1e6
echo "delay_ns = $&delay_ns"
echo "delay_0p1mv_ns = $&delay_0p1mv_ns"
echo "clk_to_tg_ns = $&clk_to_tg_ns"
echo "decision_errors = $&decision_errors"
echo "kickback_mv = $&kickback_mv"
echo "loser_peak_pct = $&loser_peak_pct"
echo "power_uw = $&power_uw"
.endc

.end
