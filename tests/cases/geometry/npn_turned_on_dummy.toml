# A second npn13G2 turned 90 degrees on the spot of the lower-left dummy
array  = "hbt_array_3x3"
expect = "fail"
check  = "units"
says   = "two devices on one spot"

[[edit]]
op    = "add_device"
grid  = [0, 0]
angle = 90.0
