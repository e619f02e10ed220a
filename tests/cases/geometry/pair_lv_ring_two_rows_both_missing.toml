# The two-row ring with the contact nearest the middle of the bottom side
# taken from both rows at the same place, which leaves two gaps and the
# contact (185 + 160 + 185 nm)
array  = "pair_lv"
expect = "fail"
check  = "ring"
says   = "bottom side: 530 nm without a contact"

[[edit]]
op = "grow_ring"
by = 400

[[edit]]
op     = "add_contact_row"
offset = 340

[[edit]]
op    = "drop_contact"
side  = "bottom"
which = "middle"

[[edit]]
op         = "drop_contact"
side       = "bottom"
which      = "middle"
row_offset = 340
