# The contact nearest the middle of the left side moved 10 nm up, so the
# 185 nm gap below it grows to 195 nm against the 185 nm limit
array  = "hbt_array_3x3"
expect = "fail"
check  = "ring"
says   = "left side: 195 nm without a contact"

[[edit]]
op    = "shift_contact"
side  = "left"
which = "middle"
by    = 10
