# The hv pmos pair as built, ABBA over BAAB inside an n-well ring
array  = "pair_hv"
expect = "pass"
