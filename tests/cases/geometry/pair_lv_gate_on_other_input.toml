# The head of the first A island taken off the INP track and wired down to the
# INN track, so that two of the four fingers on DA take their gate from INN.
# Every finger still reaches its recorded drain.
array  = "pair_lv"
expect = "fail"
check  = "units"
says   = "fingers of the output level on DA have gates on INN and INP"

[[edit]]
op     = "gate_to_track"
row    = 0
island = 1
track  = 1
