pair_hv: input offset and gm/Id of the hv pmos input pair
* ==============================================================================
* pair_hv.sp: 2 uA tail, drains at 0 V, inputs at 0.4 V
* ==============================================================================

Vdd   vdd 0    {vdd}
Itail vdd tail 2u

* common mode of the amplifier's inputs
Vinp  inp 0    0.4
Vinn  inn 0    0.4

Vda   da  0    0
Vdb   db  0    0

Xdut inp inn da db tail vdd pair_hv

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

.control
op
let ia    = i(vda)
let ib    = i(vdb)
let split = ia - ib
let side  = (ia + ib) / 2
set split_s = "$&split"
set side_s  = "$&side"

* INP 1 mV up for the slope of the split
alter vinp dc = 0.401
op
let split0 = $split_s
let side0  = $side_s
let slope  = (i(vda) - i(vdb) - split0) / 1m
let vos    = -split0 / slope * 1000
let gm_id  = abs(slope) / side0
echo "vos_mv = $&vos"
echo "gm_id = $&gm_id"
.endc
.end
