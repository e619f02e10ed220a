# Kit strips on mirror_lv, the top strip's contact that straddles the
# upper-right corner square's edge removed
array  = "mirror_lv"
expect = "fail"
check  = "ring"
says   = "top side: 305 nm without a contact next to a corner square"

[[edit]]
op = "kit_strips"

[[edit]]
op    = "drop_contact"
side  = "top"
which = "last"
nth   = 1
