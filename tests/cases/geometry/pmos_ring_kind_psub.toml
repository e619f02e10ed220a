# A pmos record giving its ring the substrate kind
array  = "pair_hv"
expect = "fail"
check  = "input"
says   = "ring_kind \"psub\" is not one the checks read for sg13_hv_pmos (nwell)"

[[edit]]
op   = "record_replace"
from = "ring_kind = \"nwell\""
to   = "ring_kind = \"psub\""
