hbt_dvbe_9x4: delta VBE of one unit against eight of hbt_array_9x4
* ==============================================================================
* hbt_dvbe_9x4.sp: delta VBE of the four-instance unit array
* ==============================================================================

Vdd  vdd 0 {vdd}
Vss  vss 0 0

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

I1   vdd n0   1u
I8   vdd ngrp 1u
Vt1  ngrp n1 0
Vt2  ngrp n2 0
Vt3  ngrp n3 0
Vt4  ngrp n4 0
Vt5  ngrp n5 0
Vt6  ngrp n6 0
Vt7  ngrp n7 0
Vt8  ngrp n8 0

Xdut n0 n1 n2 n3 n4 n5 n6 n7 n8 vss hbt_array_9x4

* The normalised figure takes kT/q from this node, so it follows whatever
* temperature the run is given
Btemp temp_c 0 V=temper

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

.control
op
let vt     = boltz * (v(temp_c) + 273.15) / echarge
let dvbe   = v(n0) - v(ngrp)
let excess = (dvbe / (vt * ln(8)) - 1) * 100
let dvbe_mv      = dvbe * 1000
let vbe_mv       = v(n0) * 1000
let vbe_group_mv = v(ngrp) * 1000
let temp         = v(temp_c)
echo "dvbe_mv = $&dvbe_mv"
echo "dvbe_excess_pct = $&excess"
echo "vbe_mv = $&vbe_mv"
echo "vbe_group_mv = $&vbe_group_mv"
echo "temp_c = $&temp"
.endc
.end
