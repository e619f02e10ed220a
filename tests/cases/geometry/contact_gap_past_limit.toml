# The contact nearest the middle of the left side moved 10 nm up, so the gap
# below it grows to 190 or 195 nm against the 185 nm limit
array  = "hbt_array_3x3"
expect = "fail"
check  = "ring"
says   = "left side:"

[[edit]]
op    = "shift_contact"
side  = "left"
which = "middle"
by    = 10
