# The ring of kit strips with the first contact of the left strip moved
# 75 nm up, 115 + 75 = 190 nm above the corner square, one grid step past
# Cnt.b + 5 nm
array  = "hbt_array_3x3"
expect = "fail"
check  = "ring"
says   = "left side: 190 nm without a contact next to a corner square"

[[edit]]
op = "kit_strips"

[[edit]]
op    = "shift_contact"
side  = "left"
which = "first"
by    = 75
