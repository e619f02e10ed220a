# Ring grown to 1000 nm, its lower-left corner contact removed
array  = "hbt_array_3x3"
expect = "fail"
check  = "ring"
says   = "bottom side: 460 nm without a contact from x = 300 nm"

[[edit]]
op = "grow_ring"
by = 400

[[edit]]
op   = "drop_contacts_in"
rect = [-400, -400, -200, -200]
