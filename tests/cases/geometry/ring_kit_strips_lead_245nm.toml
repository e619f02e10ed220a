# The first contact of the left strip moved 130 nm up, 245 nm above the
# corner square, one grid step past the limit
array  = "hbt_array_3x3"
expect = "fail"
check  = "ring"
says   = "left side: 245 nm without a contact next to a corner square"

[[edit]]
op = "kit_strips"

[[edit]]
op    = "shift_contact"
side  = "left"
which = "first"
by    = 130
