# 1:8 pair on one pin B, the dummy at (0, 0) given terminal B in the
# drawing. The generator draws no track for a dummy position, so the dummy
# ends up cut off VSS rather than on B, and that is what fails.
array  = "hbt_array_3x3"
groups = [1, 8]
expect = "fail"
check  = "units"
says   = "instance (0, 0) at (4350, 4330): collector on no pin, the record gives VSS"

[[edit]]
op    = "terminal_per_group"
names = ["A", "B"]

[[edit]]
op       = "rewire_instance"
grid     = [0, 0]
terminal = "B"
