# The two-row ring with the contact nearest the middle of the left side
# taken from the outer row; the inner row still covers that stretch
array  = "hbt_array_3x3"
expect = "pass"

[[edit]]
op = "grow_ring"
by = 400

[[edit]]
op     = "add_contact_row"
offset = 340

[[edit]]
op         = "drop_contact"
side       = "left"
which      = "middle"
row_offset = 340
