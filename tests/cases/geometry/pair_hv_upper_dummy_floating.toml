# The Metal1 from the ring to the comb of the upper row's left dummy island
# removed, so that the dummy's strips and gate float
array  = "pair_hv"
expect = "fail"
check  = "units"
says   = "finger (1, 1) at (6470, 17895): drain on a net with no pin, and no finger has its source on it"

[[edit]]
op  = "float_dummy"
row = 1
