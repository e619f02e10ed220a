# The ring of kit strips with the first contact of the left strip moved
# 125 nm up, so that it starts 115 + 125 = 240 nm above the corner square,
# the most that Cnt.c and half a contact pitch allow
array  = "hbt_array_3x3"
expect = "pass"

[[edit]]
op = "kit_strips"

[[edit]]
op    = "shift_contact"
side  = "left"
which = "first"
by    = 125
