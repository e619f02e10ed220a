# The ring grown outwards by 160 nm, the first growth at which the centre
# line no longer crossed the contact row
array  = "pair_lv"
expect = "pass"

[[edit]]
op = "grow_ring"
by = 160
