# The first contact of the left strip moved 70 nm up, 185 nm above the
# corner square, on the limit
array  = "hbt_array_3x3"
expect = "pass"

[[edit]]
op = "kit_strips"

[[edit]]
op    = "shift_contact"
side  = "left"
which = "first"
by    = 70
