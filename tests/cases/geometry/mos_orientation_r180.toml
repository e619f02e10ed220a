# A MOS finger recorded at R180, which the checks do not read for MOS
array  = "pair_lv"
expect = "fail"
check  = "input"
says   = "orientation \"R180\" is not one the checks read for sg13_lv_nmos (R0, MX)"

[[edit]]
op   = "record_replace"
from = "orientation = \"R0\""
to   = "orientation = \"R180\""
