# The centre unit drawn with an emitter window of 1.8 um
array  = "hbt_array_3x3"
expect = "fail"
check  = "units"
says   = "emitter window 70 by 1800 nm, an npn13G2 at R0 has 70 by 900 nm"

[[edit]]
op     = "long_emitter"
grid   = [2, 2]
length = 1800
