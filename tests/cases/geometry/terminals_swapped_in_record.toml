# The record gives N3 and N4 to each other's units, as a generator that wires
# the wrong unit while writing the intended record would
array  = "hbt_array_3x3"
expect = "fail"
check  = "units"
says   = "collector on N4, the record gives N3"

[[edit]]
op     = "swap_terminals"
first  = "N3"
second = "N4"
