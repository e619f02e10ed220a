# The two-row ring with the contact nearest the middle of the left side
# taken from both rows at the same place, which leaves two gaps and the
# contact (180 + 160 + 185 nm)
array  = "hbt_array_3x3"
expect = "fail"
check  = "ring"
says   = "left side: 525 nm without a contact"

[[edit]]
op = "grow_ring"
by = 400

[[edit]]
op     = "add_contact_row"
offset = 340

[[edit]]
op    = "drop_contact"
side  = "left"
which = "middle"

[[edit]]
op         = "drop_contact"
side       = "left"
which      = "middle"
row_offset = 340
