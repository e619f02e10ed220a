# The Metal1 from the ring to the comb of the left dummy island removed, so
# that the dummy's strips and gate float
array  = "pair_lv"
expect = "fail"
check  = "units"
says   = "finger (0, 0) at (2140, 4300): gate on no pin, the record gives VSS"

[[edit]]
op  = "float_dummy"
row = 0
