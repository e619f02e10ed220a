# The cascoded hv pmos mirror as built: groups of one, one and two units on
# D0 to D2, each mirror finger traced through the cascode finger above it
array  = "mirror_hv"
expect = "pass"
