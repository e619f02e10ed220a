# The ring grown outwards by 400 nm to 1000 nm, with a second contact row
# 340 nm outside the first, so that the centre line crosses neither
array  = "hbt_array_3x3"
expect = "pass"

[[edit]]
op = "grow_ring"
by = 400

[[edit]]
op     = "add_contact_row"
offset = 340
