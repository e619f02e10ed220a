# The placement record of a MOS pair was never written
array  = "pair_hv"
expect = "fail"
check  = "input"
says   = "cannot read record"

[[edit]]
op = "delete_record"
