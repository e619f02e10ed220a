# The contact nearest the middle of the right side removed
array  = "hbt_array_3x3"
expect = "fail"
check  = "ring"
says   = "right side:"

[[edit]]
op    = "drop_contact"
side  = "right"
which = "middle"
