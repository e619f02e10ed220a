# pSD and NWell drawn 500 nm beyond the first D1 island of the nmos mirror,
# which makes its fingers pmos
array  = "mirror_lv"
expect = "fail"
check  = "units"
says   = "finger (2, 0) at (5410, 2860): gate drawn as sg13_lv_pmos, the record gives sg13_lv_nmos"

[[edit]]
op     = "cover_island"
row    = 0
island = 1
margin = 500
layers = ["pSD", "NWell"]
