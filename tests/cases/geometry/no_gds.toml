# The GDS was never written
array  = "hbt_array_3x3"
expect = "fail"
check  = "input"
says   = "cannot read GDS"

[[edit]]
op = "delete_gds"
