pair_lv_narrow: input offset and gm/Id of the lv nmos pair of narrow fingers
* ==============================================================================
* pair_lv_narrow.sp: 2 uA tail, drains at 0.8 V, inputs at 0.6 V
* ==============================================================================

* lv devices stand 1.2 V at most and {vdd} reaches 3.3 V, so the bench has its own supply
Vlv   vlv  0   1.2
Itail tail 0   2u

Vinp  inp  0   0.6
Vinn  inn  0   0.6

* drains 0.4 V below the supply
Vda   vlv  da  0.4
Vdb   vlv  db  0.4

Xdut inp inn da db tail 0 pair_lv_narrow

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
alter vinp dc = 0.601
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
