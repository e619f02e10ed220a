# The lv nmos pair as built, one ABBA row inside a substrate ring
array  = "pair_lv"
expect = "pass"
