# An nmos record giving its ring the n-well kind
array  = "mirror_lv"
expect = "fail"
check  = "input"
says   = "ring_kind \"nwell\" is not one the checks read for sg13_lv_nmos (psub)"

[[edit]]
op   = "record_replace"
from = "ring_kind = \"psub\""
to   = "ring_kind = \"nwell\""
