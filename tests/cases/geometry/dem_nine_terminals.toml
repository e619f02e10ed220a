# The sensing-core array as built: one matching group of nine units, each on
# its own terminal N0 to N8
array  = "hbt_array_3x3"
expect = "pass"
