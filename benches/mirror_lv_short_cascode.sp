mirror_lv_short_cascode: ratio error and gm/Id of the cascoded lv pmos mirror
* ==============================================================================
* mirror_lv_short_cascode.sp: 1 uA into D0, D1 held at the voltage of D0
* ==============================================================================

* lv devices stand 1.2 V at most and {vdd} reaches 3.3 V, so the bench has its own supply
Vlv  vlv 0   1.2

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------

* G on D0, so the diode closes through the cascode
Vref d0  r0  0
Iref r0  0   1u

* cascode gate 0.2 V below the mirror gate, about the middle of the window
* from 1.2 V, since at 0.25 V the cascode leaves saturation at ss and 125 C
Egc  gc  gcs d0 0 1
Vgc  gcs 0   -0.2

* ------------------------------------------------------------------------------
* Output held at the voltage of D0
* ------------------------------------------------------------------------------

E1   h1  0   d0 0 1
V1   d1  h1  0

Xdut d0 d1 d0 gc vlv mirror_lv_short_cascode

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

.control
op
let i0   = i(vref)
let err1 = (i(v1) / i0 - 1) * 100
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
