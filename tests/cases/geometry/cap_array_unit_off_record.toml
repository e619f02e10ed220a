# One unit moved 5 nm in the layout alone
array  = "cap_array"
expect = "fail"
check  = "units"
says   = "recorded unit (3, 1) has no MIM centred"

[[edit]]
op     = "move_mim"
grid   = [3, 1]
dx     = 5
dy     = 0
record = false
