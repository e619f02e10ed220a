# The record gives the mirror row the cascode gate GC and the cascode row the
# mirror gate G, as a generator that wires the gate tracks the wrong way round
# while writing the intended record would
array  = "mirror_hv"
expect = "fail"
check  = "units"
says   = "finger (2, 0) at (8610, 3010): gate on G, the record gives GC"

[[edit]]
op     = "swap_gates"
first  = "G"
second = "GC"
