# The same with the middle contact of the left strip removed
array  = "hbt_array_9x4"
expect = "fail"
check  = "ring"
says   = "bottom side: 520 nm without a contact"

[[edit]]
op = "kit_strips"

[[edit]]
op    = "drop_contact"
side  = "left"
which = "middle"

[[edit]]
op = "turn_array"
