# The Via4 cuts of BP2 moved one unit over, under BP1, so two bottom-plate
# wires meet on one plate and BP2 floats
array  = "cap_array"
expect = "fail"
check  = "units"
says   = "pins BP1 and BP2 are one net"

[[edit]]
op   = "via_under"
grid = [3, 1]
to   = [2, 1]
