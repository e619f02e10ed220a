# The same tap 5 nm away from the right side
array  = "hbt_array_3x3"
expect = "pass"

[[edit]]
op   = "tap"
size = 1000
gap  = 5
