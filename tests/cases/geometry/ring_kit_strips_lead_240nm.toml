# The first contact of the left strip moved 125 nm up, 240 nm above the
# corner square. A kit tap strip centres its row and starts it up to
# Cnt.c + 165 nm = 235 nm in from its end, so a DRC-clean ring of kit
# strips can leave this much next to a corner square.
array  = "hbt_array_3x3"
expect = "pass"

[[edit]]
op = "kit_strips"

[[edit]]
op    = "shift_contact"
side  = "left"
which = "first"
by    = 125
