# The Metal1 column from the first mirror island's inner strip to the cascode
# island above removed. The mirror drains still reach D2 through the Metal2
# strap of X2 and the other cascode islands of group 2, while the sources of
# the cascode island are left on a net of their own.
array  = "mirror_hv"
expect = "fail"
check  = "units"
says   = "finger (2, 1) at (9110, 5550): source on a net with no pin, and no finger has its drain on it"

[[edit]]
op     = "delete_column"
island = 1
