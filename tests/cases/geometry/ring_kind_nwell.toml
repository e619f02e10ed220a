# A record giving the ring a kind that the checks cannot find
array  = "hbt_array_3x3"
expect = "fail"
check  = "input"
says   = "ring_kind \"nwell\" is not one the checks read"

[[edit]]
op   = "record_replace"
from = "ring_kind = \"psub\""
to   = "ring_kind = \"nwell\""
