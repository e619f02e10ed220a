# pSD drawn 500 nm beyond the first D1 island of the nmos mirror, without
# NWell, which leaves its gates neither nmos nor pmos
array  = "mirror_lv"
expect = "fail"
check  = "units"
says   = "finger (2, 0) at (5410, 2860): gate lies under pSD and outside NWell, as neither nmos nor pmos"

[[edit]]
op     = "cover_island"
row    = 0
island = 1
margin = 500
layers = ["pSD"]
