# The ring grown outwards by 200 nm in Activ, Metal1 and pSD, its contacts
# left where they were
array  = "pair_lv"
expect = "pass"

[[edit]]
op = "grow_ring"
by = 200
