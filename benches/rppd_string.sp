rppd_string: resistance and tap ratio of the loop resistor
* ==============================================================================
* rppd_string.sp: 1 uA from QR to QB, R1 left open
* ==============================================================================

Vdd  vdd 0   {vdd}
Vss  vss 0   0

* the unit current of the bias generator, returned through an ammeter
Iqr  vdd qr  1u
Vqb  qb  vss 0

Xdut qr r1 qb vss rppd_string

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

.control
op
let drop  = v(qr) - v(qb)
let r     = drop / i(vqb) / 1e3
let ratio = (v(qr) - v(r1)) / drop
echo "r_kohm = $&r"
echo "r_tap_ratio = $&ratio"
.endc
.end
