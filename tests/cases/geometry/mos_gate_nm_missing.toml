# A MOS record without the gate size of its first finger
array  = "pair_lv"
expect = "fail"
check  = "input"
says   = "record, instance 0: gate_nm is missing"

[[edit]]
op   = "record_replace"
from = "gate_nm = [1000, 4000]\n"
to   = ""
