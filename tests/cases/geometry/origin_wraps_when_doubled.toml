# An origin that wraps round to a plausible value when doubled in 64 bits
array  = "hbt_array_3x3"
expect = "fail"
check  = "input"
says   = "origin_nm holds -9223372036854759858, outside the 32-bit coordinates of a GDS"

[[edit]]
op   = "record_replace"
from = "origin_nm = [4350, 4330]"
to   = "origin_nm = [-9223372036854759858, 4330]"
