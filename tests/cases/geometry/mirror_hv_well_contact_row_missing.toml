# Every contact of the left side of the n-well ring removed. The corner
# squares hold the contacts of the bottom and top rows, so the stretch runs
# between them over the 6880 nm height of the hole.
array  = "mirror_hv"
expect = "fail"
check  = "ring"
holds  = "right side: 21 contacts, longest stretch 180 nm"
says   = "left side: 6880 nm without a contact"

[[edit]]
op   = "drop_contact_row"
side = "left"
