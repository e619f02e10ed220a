# Bottom row removed, three contacts stacked in each lower corner square
array  = "hbt_array_3x3"
expect = "fail"
check  = "ring"
says   = "bottom side: 30300 nm without a contact"

[[edit]]
op   = "drop_contact_row"
side = "bottom"

[[edit]]
op = "add_contact"
at = [-380, -380]

[[edit]]
op = "add_contact"
at = [-380, -550]

[[edit]]
op = "add_contact"
at = [-550, -380]

[[edit]]
op = "add_contact"
at = [30520, -380]
