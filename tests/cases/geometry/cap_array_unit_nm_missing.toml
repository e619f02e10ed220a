# A MIM record without its unit size
array  = "cap_array"
expect = "fail"
check  = "input"
says   = "unit_nm is missing"

[[edit]]
op   = "record_replace"
from = "unit_nm = [12860, 12860]\n"
to   = ""
