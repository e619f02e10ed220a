# The centre unit's device placed a second time on the same spot
array  = "hbt_array_3x3"
expect = "fail"
check  = "units"
says   = "two devices on one spot"

[[edit]]
op   = "add_device"
grid = [2, 2]
