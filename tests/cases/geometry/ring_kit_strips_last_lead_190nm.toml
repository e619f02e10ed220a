# The last contact of the right strip moved 75 nm down, 190 nm below the
# upper corner square, while the first keeps its 115 nm lead
array  = "hbt_array_3x3"
expect = "fail"
check  = "ring"
says   = "right side: 190 nm without a contact next to a corner square"

[[edit]]
op = "kit_strips"

[[edit]]
op    = "shift_contact"
side  = "right"
which = "last"
by    = -75
