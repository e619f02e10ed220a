# The whole array placed a quarter turned, with its record turned alike
array  = "hbt_array_9x4"
expect = "pass"

[[edit]]
op = "turn_array"
