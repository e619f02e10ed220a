# Ring grown to 1000 nm, its lower-left corner contact removed and one
# put at the far outer corner of the 1 um corner square
array  = "hbt_array_3x3"
expect = "fail"
check  = "ring"
says   = "bottom side: 460 nm without a contact"

[[edit]]
op = "grow_ring"
by = 400

[[edit]]
op   = "drop_contacts_in"
rect = [-400, -400, -200, -200]

[[edit]]
op = "add_contact"
at = [-930, -930]
