# The centre unit drawn with an emitter window 10 nm longer, 5 nm at each end
array  = "hbt_array_3x3"
expect = "fail"
check  = "units"
says   = "emitter window 70 by 910 nm"

[[edit]]
op     = "long_emitter"
grid   = [2, 2]
length = 910
