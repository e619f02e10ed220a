# The centre unit placed mirrored about x, collector below its emitter
array  = "hbt_array_3x3"
expect = "fail"
check  = "units"
says   = "collector faces as at R180, the record gives R0"

[[edit]]
op        = "turn_device"
grid      = [2, 2]
reflected = true
