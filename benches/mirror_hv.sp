mirror_hv: ratio errors and gm/Id of the cascoded hv pmos mirror
* ==============================================================================
* mirror_hv.sp: 1 uA into D0, outputs held at the voltage of D0
* ==============================================================================

Vdd  vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------

* G on D0, so the diode closes through the cascode
Vref d0  r0  0
Iref r0  0   1u

* cascode gate 0.5 V below the mirror gate
Egc  gc  gcs d0 0 1
Vgc  gcs 0   -0.5

* ------------------------------------------------------------------------------
* Outputs held at the voltage of D0
* ------------------------------------------------------------------------------

E1   h1  0   d0 0 1
V1   d1  h1  0
E2   h2  0   d0 0 1
V2   d2  h2  0

Xdut d0 d1 d2 d0 gc vdd mirror_hv

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

.control
op
let i0   = i(vref)
let err1 = (i(v1) / i0 - 1) * 100
let err2 = (i(v2) / (2 * i0) - 1) * 100
let vg   = v(d0)
set vg_s = "$&vg"
echo "err1_pct = $&err1"
echo "err2_pct = $&err2"

* a second point 1 % up gives gm/Id from the gate alone
alter iref dc = 1.01u
op
let vg0   = $vg_s
let gm_id = ln(1.01) / abs(v(d0) - vg0)
echo "gm_id = $&gm_id"
.endc
.end
