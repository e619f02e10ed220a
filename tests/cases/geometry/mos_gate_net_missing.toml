# A MOS record without the gate net of its first finger
array  = "mirror_lv"
expect = "fail"
check  = "input"
says   = "record, instance 0: gate_net is missing"

[[edit]]
op   = "record_replace"
from = "gate_net = \"VSS\"\n"
to   = ""
