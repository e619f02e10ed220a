# mirror_hv as built, the bottom row's second contact moved 180 nm
array  = "mirror_hv"
expect = "fail"
check  = "ring"
says   = "bottom side: 360 nm without a contact"

[[edit]]
op    = "shift_contact"
side  = "bottom"
which = "corner"
nth   = 1
by    = 180
