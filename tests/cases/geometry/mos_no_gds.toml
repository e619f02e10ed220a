# The GDS of a MOS pair was never written
array  = "pair_lv"
expect = "fail"
check  = "input"
says   = "cannot read GDS"

[[edit]]
op = "delete_gds"
