# The middle contact of the left side moved 5 nm, which widens a 185 nm gap
# to 190 nm, one grid step past Cnt.b + 5 nm
array  = "hbt_array_3x3"
expect = "fail"
check  = "ring"
says   = "left side: 190 nm without a contact"

[[edit]]
op    = "shift_contact"
side  = "left"
which = "middle"
by    = 5
