# Metal1 of the right side moved 220 nm inwards, so that its outer edge lies
# on the outer edge of the contact column
array  = "hbt_array_3x3"
expect = "pass"

[[edit]]
op   = "move_side"
side = "right"
by   = 220
