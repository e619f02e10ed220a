# Middle bottom contact replaced by one that straddles the inner edge, on
# a tab of Activ and Metal1 that encloses it by 70 nm
array  = "hbt_array_3x3"
expect = "pass"

[[edit]]
op   = "drop_contacts_in"
rect = [15000, -400, 15300, -200]

[[edit]]
op    = "add_rect"
layer = "Activ"
rect  = [14990, 0, 15310, 150]

[[edit]]
op    = "add_rect"
layer = "Metal1"
rect  = [14990, 0, 15310, 150]

[[edit]]
op = "add_contact"
at = [15070, -80]
