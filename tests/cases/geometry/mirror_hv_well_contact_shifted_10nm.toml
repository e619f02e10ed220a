# The contact nearest the middle of the left side moved 10 nm up, one grid
# step past the limit at 190 nm
array  = "mirror_hv"
expect = "fail"
check  = "ring"
says   = "left side: 190 nm without a contact"

[[edit]]
op    = "shift_contact"
side  = "left"
which = "middle"
by    = 10
