# The same moved via as in mirror_hv_cascode_via_on_other_track, read at the
# cascode finger whose drain it carries
array  = "mirror_hv"
expect = "fail"
check  = "units"
says   = "finger (2, 1) at (9110, 5550): drain reaches D0, the record gives D2"

[[edit]]
op     = "move_via"
row    = 1
island = 1
strip  = 0
track  = 0
