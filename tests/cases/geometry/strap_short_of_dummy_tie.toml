# The same strap ending 5 nm short of the dummy's substrate tie
array  = "hbt_array_3x3"
expect = "pass"

[[edit]]
op    = "strap"
row   = 2
width = 1000
gap   = 5
