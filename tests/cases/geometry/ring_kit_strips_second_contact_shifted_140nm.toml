# Kit strips on hbt_array_3x3, the bottom strip's second contact moved
# 140 nm, a 320 nm hole in the row
array  = "hbt_array_3x3"
expect = "fail"
check  = "ring"
says   = "bottom side: 320 nm without a contact"

[[edit]]
op = "kit_strips"

[[edit]]
op    = "shift_contact"
side  = "bottom"
which = "corner"
nth   = 1
by    = 140
