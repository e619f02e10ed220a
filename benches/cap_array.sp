cap_array: capacitance of each unit against the mean of the others on its side
* ==============================================================================
* cap_array.sp: one unit pair driven at a time, top plates held at 0 V
* ==============================================================================

* Unit k of side P takes +1 V AC and its twin on side N -1 V, as the two
* sides swing in the sensor, and every other plate sits at AC ground. The
* top-plate current is then the unit's own capacitance, its own wire's
* coupling to its top plate, less the coupling of its twin across the axis.
Vbp0 bp0 0 dc 0 ac 0
Vbp1 bp1 0 dc 0 ac 0
Vbp2 bp2 0 dc 0 ac 0
Vbp3 bp3 0 dc 0 ac 0
Vbp4 bp4 0 dc 0 ac 0
Vbp5 bp5 0 dc 0 ac 0
Vbp6 bp6 0 dc 0 ac 0
Vbp7 bp7 0 dc 0 ac 0
Vbp8 bp8 0 dc 0 ac 0
Vbp9 bp9 0 dc 0 ac 0
Vbn0 bn0 0 dc 0 ac 0
Vbn1 bn1 0 dc 0 ac 0
Vbn2 bn2 0 dc 0 ac 0
Vbn3 bn3 0 dc 0 ac 0
Vbn4 bn4 0 dc 0 ac 0
Vbn5 bn5 0 dc 0 ac 0
Vbn6 bn6 0 dc 0 ac 0
Vbn7 bn7 0 dc 0 ac 0
Vbn8 bn8 0 dc 0 ac 0
Vbn9 bn9 0 dc 0 ac 0
Vtp  tp  0 0
Vtn  tn  0 0
Vss  vss 0 0

Xdut bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 tp
+    bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 tn vss cap_array

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

.control
let freq = 100e3
let cp = vector(10)
let cn = vector(10)
let k = 0
while k < 10
  alter vbp$&k ac = 1
  alter vbn$&k ac = -1
  ac lin 1 $&freq $&freq
  let cp[k] = imag(i(vtp)) / (2 * pi * freq)
  let cn[k] = -imag(i(vtn)) / (2 * pi * freq)
  alter vbp$&k ac = 0
  alter vbn$&k ac = 0
  let k = k + 1
end

* each unit against the mean of the other nine of its side
let ep = (cp / ((10 * mean(cp) - cp) / 9) - 1) * 100
let en = (cn / ((10 * mean(cn) - cn) / 9) - 1) * 100
let worst_p = vecmax(abs(ep))
let worst_n = vecmax(abs(en))
let err_pct       = ep[0]
let err_n_pct     = en[0]
let err_worst_pct = (worst_p + worst_n + abs(worst_p - worst_n)) / 2
let unit_ff       = cp[0] * 1e15
let side_pf       = 10 * mean(cp) * 1e12
let sides_pct     = (mean(cp) / mean(cn) - 1) * 100
echo "err_pct = $&err_pct"
echo "err_n_pct = $&err_n_pct"
echo "err_worst_pct = $&err_worst_pct"
echo "unit_ff = $&unit_ff"
echo "side_pf = $&side_pf"
echo "sides_pct = $&sides_pct"
.endc
.end
