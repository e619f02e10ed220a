# A 1 um strap of Activ and pSD from the left side to the substrate tie of the
# dummy at (0, 2), touching both
array  = "hbt_array_3x3"
expect = "pass"

[[edit]]
op    = "strap"
row   = 2
width = 1000
gap   = 0
