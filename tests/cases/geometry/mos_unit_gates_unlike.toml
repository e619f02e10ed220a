# A record in which one finger of unit 2 has a gate 5 nm narrower than the
# same finger of unit 0
array  = "mirror_hv"
expect = "fail"
check  = "input"
says   = "record: unit 2 lists other gate sizes than unit 0"

[[edit]]
op   = "record_replace"
from = "grid = [2, 0]\norigin_nm = [8610, 3010]\norientation = \"R0\"\ngate_nm = [2000, 2000]"
to   = "grid = [2, 0]\norigin_nm = [8610, 3010]\norientation = \"R0\"\ngate_nm = [2000, 1995]"
