# The contact on the lower-left corner of the ring removed
array  = "hbt_array_3x3"
expect = "fail"
check  = "ring"
says   = "bottom side:"

[[edit]]
op    = "drop_contact"
side  = "bottom"
which = "corner"
