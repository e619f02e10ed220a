# Kit strips, the bottom strip's contact that straddles the lower-left
# corner square's edge removed, a 520 nm hole in the bottom row
array  = "mirror_lv"
expect = "fail"
check  = "ring"
says   = "bottom side: 305 nm without a contact next to a corner square"

[[edit]]
op = "kit_strips"

[[edit]]
op    = "drop_contact"
side  = "bottom"
which = "corner"
nth   = 1
