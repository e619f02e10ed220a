# The head of the first B island of the upper row taken off the INN track and
# wired up to the INP track above it
array  = "pair_hv"
expect = "fail"
check  = "units"
says   = "fingers of the output level on DB have gates on INN and INP"

[[edit]]
op     = "gate_to_track"
row    = 1
island = 1
track  = 0
