# The contact nearest the middle of the right side removed, which leaves one
# stretch of two gaps and the removed contact (180 + 160 + 185 nm)
array  = "hbt_array_3x3"
expect = "fail"
check  = "ring"
holds  = "left side: 95 contacts, longest stretch 185 nm"
says   = "right side: 525 nm without a contact"

[[edit]]
op    = "drop_contact"
side  = "right"
which = "middle"
