bias_spread: unit current of tsense_bias under mismatch
* ==============================================================================
* bias_spread.sp: operating point of tsense_bias with its sensor loads
* ==============================================================================

.options method=gear

Vdd   vdd  0    {vdd}
Vidd  vdd  vddi 0

* a guess near the running state, so the operating point needs no transient
.nodeset v(vbp)={vdd-0.8} v(vbpc)={vdd-1.1} v(qa)=0.85 v(xdut.tb)=0.85

Xdut vddi 0 vbp vbpc qa tsense_bias

* ------------------------------------------------------------------------------
* Loads as the sensor uses them, as in the bias bench
* ------------------------------------------------------------------------------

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

.control
op
let iunit_ua = i(vix) * 1e6
let dvbe_mv  = (v(qa) - v(xdut.qb)) * 1e3
echo "unit_current_ua = $&iunit_ua"
echo "dvbe_mv = $&dvbe_mv"
.endc
.end
