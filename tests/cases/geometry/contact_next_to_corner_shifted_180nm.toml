# As built, the bottom row's contact next to the lower-left corner contact
# moved 180 nm along the side, a 360 nm hole in the row
array  = "hbt_array_3x3"
expect = "fail"
check  = "ring"
says   = "bottom side: 360 nm without a contact"

[[edit]]
op    = "shift_contact"
side  = "bottom"
which = "corner"
nth   = 1
by    = 180
