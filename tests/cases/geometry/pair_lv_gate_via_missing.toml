# The Via1 from the head of the first A island to the INP track removed
array  = "pair_lv"
expect = "fail"
check  = "units"
says   = "finger (2, 0) at (5410, 4300): gate on no pin"

[[edit]]
op     = "drop_gate_via"
row    = 0
island = 1
