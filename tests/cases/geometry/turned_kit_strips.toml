# hbt_array_9x4 turned a quarter with kit strips
array  = "hbt_array_9x4"
expect = "pass"

[[edit]]
op = "kit_strips"

[[edit]]
op = "turn_array"
