# The pins BN0 and BN4 exchanged in the layout and in the record, so every
# unit is on its recorded net and the layers still mirror, but unit 0 of
# side N no longer lies at the mirror image of unit 0 of side P
array  = "cap_array"
expect = "fail"
check  = "mirror"
says   = "BN0 is not on the mirror image of the units on BP0"

[[edit]]
op     = "swap_pins"
first  = "BN0"
second = "BN4"

[[edit]]
op     = "swap_terminals"
first  = "BN0"
second = "BN4"
