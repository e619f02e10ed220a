# The ring grown outwards by 200 nm in Activ, Metal1 and pSD, its contacts
# left where they were, so that the row lies 200 nm inside the centre line
array  = "hbt_array_3x3"
expect = "pass"

[[edit]]
op = "grow_ring"
by = 200
