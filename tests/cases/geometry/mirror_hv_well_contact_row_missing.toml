# Every contact of the left side of the n-well ring removed. The stretch runs
# between the corner contacts of the bottom and top rows, over the 8080 nm
# height of the ring less 380 nm at either end.
array  = "mirror_hv"
expect = "fail"
check  = "ring"
holds  = "right side: 23 contacts, longest stretch 180 nm"
says   = "left side: 7320 nm without a contact"

[[edit]]
op   = "drop_contact_row"
side = "left"
