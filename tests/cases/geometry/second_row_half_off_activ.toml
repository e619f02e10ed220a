# Second row 340 nm outside the first without growing the ring, so it
# hangs over the outer edge of Activ
array  = "hbt_array_3x3"
expect = "fail"
check  = "ring"
says   = "bottom side: 93 of 186 contacts not covered by the ring's Activ under pSD"

[[edit]]
op     = "add_contact_row"
offset = 340
