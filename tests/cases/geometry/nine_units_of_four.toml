# The sensing-core array of four-instance units as built: nine units, each two
# point-symmetric pairs on its own terminal N0 to N8, in one matching group
array  = "hbt_array_9x4"
expect = "pass"
