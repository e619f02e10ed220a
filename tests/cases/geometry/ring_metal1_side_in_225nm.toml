# Metal1 of the right side moved 225 nm inwards, one grid step past the outer
# edge of the contact column
array  = "hbt_array_3x3"
expect = "fail"
check  = "ring"
says   = "right side: 95 of 99 contacts not covered by the ring's Metal1"

[[edit]]
op   = "move_side"
side = "right"
by   = 225
