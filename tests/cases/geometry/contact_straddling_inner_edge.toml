# Middle bottom contact moved to straddle the inner edge, half off Activ
array  = "hbt_array_3x3"
expect = "fail"
check  = "ring"
says   = "bottom side: 1 of 93 contacts not covered by the ring's Activ under pSD"

[[edit]]
op   = "drop_contacts_in"
rect = [15000, -400, 15300, -200]

[[edit]]
op = "add_contact"
at = [15070, -80]
