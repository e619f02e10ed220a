# The ring of kit strips with the contact nearest the middle of the left
# strip removed, which leaves two gaps and the contact (180 + 160 + 180 nm)
array  = "hbt_array_3x3"
expect = "fail"
check  = "ring"
says   = "left side: 520 nm without a contact"

[[edit]]
op = "kit_strips"

[[edit]]
op    = "drop_contact"
side  = "left"
which = "middle"
