hbt_bias_pair: delta VBE of the bias generator's pair at its branch currents
* ==============================================================================
* hbt_bias_pair.sp: 1 uA into QA and 1 uA into QB, emitters on VE at 0 V
* ==============================================================================

Vdd  vdd 0 {vdd}
Vss  vss 0 0
Ve   ve  0 0

I1   vdd qa 1u
I8   vdd qb 1u

Xdut qa qb ve vss hbt_bias_pair

* The normalised figure takes kT/q from this node, so it follows whatever
* temperature the run is given
Btemp temp_c 0 V=temper

.control
op
let vt     = boltz * (v(temp_c) + 273.15) / echarge
let dvbe   = v(qa) - v(qb)
let excess = (dvbe / (vt * ln(8)) - 1) * 100
let dvbe_mv  = dvbe * 1000
let emitter_ua = -i(ve) * 1e6
let temp     = v(temp_c)
echo "dvbe_mv = $&dvbe_mv"
echo "dvbe_excess_pct = $&excess"
echo "emitter_ua = $&emitter_ua"
echo "temp_c = $&temp"
.endc
.end
