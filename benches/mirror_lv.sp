mirror_lv: ratio error and gm/Id of the lv nmos mirror
* ==============================================================================
* mirror_lv.sp: 1 uA into D0, D1 held at the voltage of D0
* ==============================================================================

* lv devices stand 1.2 V at most and {vdd} reaches 3.3 V, so the bench has its own supply
Vlv  vlv 0   1.2

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------

Iref vlv r0  1u
Vref r0  d0  0

* ------------------------------------------------------------------------------
* Output held at the voltage of D0
* ------------------------------------------------------------------------------

E1   h1  0   d0 0 1
V1   h1  d1  0

Xdut d0 d1 d0 0 mirror_lv

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

.control
op
let i0   = i(vref)
let err1 = (i(v1) / (2 * i0) - 1) * 100
let vg   = v(d0)
set vg_s = "$&vg"
echo "err1_pct = $&err1"

* a second point 1 % up gives gm/Id from the gate alone
alter iref dc = 1.01u
op
let vg0   = $vg_s
let gm_id = ln(1.01) / abs(v(d0) - vg0)
echo "gm_id = $&gm_id"
.endc
.end
