bias: unit current, margins, start-up, loop step and supply current of tsense_bias
* ==============================================================================
* bias.sp: supply change, margins, start-up and step of tsense_bias
* ==============================================================================

.param ramp = 10u
.options method=gear
.csparam ramp_time = {ramp}

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------

* The start-up run gives the source a ramp from 0 V; every other analysis
* sees vdd alone
Vdd   vdd  0    dc {vdd} pwl(0 {vdd} 1 {vdd})
Vidd  vdd  vddi 0

* a guess near the running state, so the operating point needs no transient
.nodeset v(vbp)={vdd-0.8} v(vbpc)={vdd-1.1} v(qa)=0.85 v(xdut.tb)=0.85

Xdut vddi 0 vbp vbpc qa tsense_bias

* loop test pin, stepped by the settling run
Iinj 0 qa dc 0 pulse(0 0 20u 10n 10n 1 2)

* ------------------------------------------------------------------------------
* Loads as the sensor uses them
* ------------------------------------------------------------------------------

* Self-heating is off in these loads. At a microampere it is negligible, and
* with it the kit's model stops the operating point at 125 C on a NaN.

* IX into one four-instance unit
XPX   sx  vbp  vdd vdd sg13_hv_pmos w=8u l=2u
XPXC  dx  vbpc sx  vdd sg13_hv_pmos w=8u l=1u
Vix   dx  qx   0
XQX1  qx  qx   0   0   npn13G2 le=0.9u we=0.07u selft=0
XQX2  qx  qx   0   0   npn13G2 le=0.9u we=0.07u selft=0
XQX3  qx  qx   0   0   npn13G2 le=0.9u we=0.07u selft=0
XQX4  qx  qx   0   0   npn13G2 le=0.9u we=0.07u selft=0

* IY into the eight other units
XPY   sy  vbp  vdd vdd sg13_hv_pmos w=8u l=2u
XPYC  dy  vbpc sy  vdd sg13_hv_pmos w=8u l=1u
Viy   dy  qy   0
XQY   qy  qy   0   0   npn13G2 le=0.9u we=0.07u selft=0 m=32

* ------------------------------------------------------------------------------
* Replicas of the current sources referred to ground
* ------------------------------------------------------------------------------

* tail of the loop amplifier and sink of the cascode gate, each gate set to
* the voltage probed on its net
XRT  rt grt 0 0 sg13_hv_nmos w=4u l=4u
Vrt  rt 0 0.5
Vgrt grt 0 0
XRC  rc grc 0 0 sg13_hv_nmos w=4u l=4u
Vrc  rc 0 0.5
Vgrc grc 0 0

* two string segments alone, for the loop resistance at this corner
XRR  rr1 rr2 0 rppd w=0.5u l=54u
XRR2 rr2 0   0 rppd w=0.5u l=54u
Vrr  rr1 0 0.1

Btemp temp_c 0 V=temper

.control
* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------

op
let iunit  = i(vix)
let iy     = i(viy)
let idd    = i(vidd)
let dvbe   = v(qa) - v(xdut.qb)
let rloop  = 0.1 / (-i(vrr))
let ihand  = dvbe / rloop
let start_error = (iunit / ihand - 1) * 100
let vtail  = v(xdut.tail)
let vcasc  = v(vbpc)
let vgtail = v(xdut.vbn)
let vgsink = v(xdut.vnc)
set vgtail_s = "$&vgtail"
set vgsink_s = "$&vgsink"
let vsupply = v(vdd)
let temp   = v(temp_c)
set iunit_s = "$&iunit"
set iy_s = "$&iy"
set vtail_s = "$&vtail"
set vcasc_s = "$&vcasc"
set vsupply_s = "$&vsupply"
let iunit_ua = iunit * 1e6
let iy_ua    = iy * 1e6
let idd_ua   = idd * 1e6
let dvbe_mv  = dvbe * 1e3
let r_kohm   = rloop * 1e-3
echo "unit_current_ua = $&iunit_ua"
echo "iy_current_ua = $&iy_ua"
echo "idd_ua = $&idd_ua"
echo "dvbe_mv = $&dvbe_mv"
echo "r_loop_kohm = $&r_kohm"
echo "start_error_pct = $&start_error"
echo "temp_c = $&temp"
if abs(start_error) > 10
  echo "Error: bias: the operating point is $&start_error % off dvbe/R, not the started state"
  quit 1
end

* ------------------------------------------------------------------------------
* Supply change from 1.5 V to 3.3 V
* ------------------------------------------------------------------------------

* Each supply gets an operating point of its own from the nodeset, and every
* later analysis starts from a reset, because ngspice otherwise starts it from
* the last point of the one before
alterparam vdd = 1.5
reset
op
let i15 = i(vix)
set i15_s = "$&i15"
alterparam vdd = 3.3
reset
op
let i33 = i(vix)
let i15 = $i15_s
alterparam vdd = $vsupply_s
reset
let change = (i33 / i15 - 1) * 100
let change_abs = abs(change)
let i15_ua = i15 * 1e6
let i33_ua = i33 * 1e6
echo "supply_change_pct = $&change_abs"
echo "supply_change_signed_pct = $&change"
echo "unit_current_1v5_ua = $&i15_ua"
echo "unit_current_3v3_ua = $&i33_ua"

* ------------------------------------------------------------------------------
* Supply margin: VDD falls until an output current leaves 1 %
* ------------------------------------------------------------------------------

* The first point is left out, since ngspice solves it with the nodeset
* still applied
let vlow = $vsupply_s - 0.5
set vlow_s = "$&vlow"
dc vdd $vsupply_s $vlow_s -2m
let ix0 = $iunit_s
let iy0 = $iy_s
let out = (abs(i(vix) / ix0 - 1) gt 0.01) + (abs(i(viy) / iy0 - 1) gt 0.01)
let out[0] = 0
let vfail = vecmax((out gt 0) * v(vdd))
if vecmax(out) < 0.5
  let vfail = $vlow_s
end
let supply_margin = ($vsupply_s - vfail) * 1e3
set supply_margin_s = "$&supply_margin"

* ------------------------------------------------------------------------------
* Margins referred to ground, each against its replica
* ------------------------------------------------------------------------------

reset
alter vgrt dc = $vgtail_s
dc vrt 0 $vtail_s 1m
let ir = -i(vrt)
let target = 0.99 * ir[length(ir) - 1]
let vknee = vecmax((ir lt target) * v(rt))
let tail_margin = ($vtail_s - vknee) * 1e3
set tail_margin_s = "$&tail_margin"

reset
alter vgrc dc = $vgsink_s
dc vrc 0 $vcasc_s 1m
let ir = -i(vrc)
let target = 0.99 * ir[length(ir) - 1]
let vknee = vecmax((ir lt target) * v(rc))
let sink_margin = ($vcasc_s - vknee) * 1e3

let supply_margin = $supply_margin_s
let tail_margin = $tail_margin_s
let margin = supply_margin
if tail_margin < margin
  let margin = tail_margin
end
if sink_margin < margin
  let margin = sink_margin
end
echo "supply_margin_mv = $&supply_margin"
echo "tail_margin_mv = $&tail_margin"
echo "sink_margin_mv = $&sink_margin"
echo "margin_mv = $&margin"

* ------------------------------------------------------------------------------
* Start-up from a supply ramp
* ------------------------------------------------------------------------------

* The run lasts 250 us past the ramp, so a loop that never starts reads
* 250 us and fails its row instead of running on
let tstop = ramp_time + 250u
set tstop_s = "$&tstop"
set ramp_s = "$&ramp_time"
reset
alter @vdd[pwl] = [ 0 0 $ramp_s $vsupply_s ]
tran 100n $tstop_s 0 50n
let iu = i(vix)
let iref = $iunit_s
let tend = $ramp_s
let k = length(iu) - 1
let ilast = iu[k]
if ilast < 0.5 * iref
  echo "Error: bias: the loop did not start, $&ilast A against $&iref A"
  quit 1
end
let tsettle = vecmax((abs(iu / iref - 1) gt 0.01) * time)
let startup = (tsettle - tend) * 1e6
if startup < 0
  let startup = 0
end
echo "startup_us = $&startup"

* ------------------------------------------------------------------------------
* Step of 10 % of the unit current into the loop
* ------------------------------------------------------------------------------

let istep = 0.1 * $iunit_s
reset
alter @iinj[pulse] = [ 0 $&istep 20u 10n 10n 1 2 ]
tran 20n 170u 0 50n
let iu = i(vix)
let i0 = $iunit_s
let k = length(iu) - 1
let ifinal = iu[k]
let step = ifinal - i0
let peak = vecmin(iu)
if step > 0
  let peak = vecmax(iu)
end
let overshoot = (peak - ifinal) / step * 100
let out = abs(iu / ifinal - 1) gt 0.01
let tsettle = vecmax(out * time)
if vecmax(out) < 0.5
  let tsettle = 20u
end
let settling = (tsettle - 20u) * 1e6
let step_pct = step / i0 * 100
echo "step_response_pct = $&step_pct"
echo "overshoot_pct = $&overshoot"
echo "settling_us = $&settling"
.endc
.end
