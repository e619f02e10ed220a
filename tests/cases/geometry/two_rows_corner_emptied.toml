# Two-row ring with both contacts of the lower-left corner square removed
array  = "hbt_array_3x3"
expect = "fail"
check  = "ring"
says   = "bottom side: 460 nm without a contact from x = 300 nm"

[[edit]]
op = "grow_ring"
by = 400

[[edit]]
op     = "add_contact_row"
offset = 340

[[edit]]
op   = "drop_contacts_in"
rect = [-400, -740, -200, -200]
