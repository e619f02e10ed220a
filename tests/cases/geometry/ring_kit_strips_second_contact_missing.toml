# Kit strips, the same contact removed on hbt_array_3x3
array  = "hbt_array_3x3"
expect = "fail"
check  = "ring"
says   = "bottom side: 280 nm without a contact next to a corner square"

[[edit]]
op = "kit_strips"

[[edit]]
op    = "drop_contact"
side  = "bottom"
which = "corner"
nth   = 1
