# The Metal2 paths drawn with round ends, whose outline the check does not
# read
array  = "pair_lv"
expect = "fail"
check  = "input"
says   = "cell pair_lv: a path on layer 10/0 is not read: round ends"

[[edit]]
op   = "metal2_as_paths"
ends = "round"
