# A MOS record giving the first gate size as one string
array  = "pair_lv"
expect = "fail"
check  = "input"
says   = "record, instance 0: gate_nm is not a pair of integers"

[[edit]]
op   = "record_replace"
from = "gate_nm = [1000, 4000]"
to   = "gate_nm = \"1000x4000\""
