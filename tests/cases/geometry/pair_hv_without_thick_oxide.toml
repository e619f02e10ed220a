# Every ThickGateOx shape removed, so that the pmos gates are drawn as lv ones
array  = "pair_hv"
expect = "fail"
check  = "units"
says   = "finger (2, 0) at (9860, 7355): gate drawn as sg13_lv_pmos, the record gives sg13_hv_pmos"

[[edit]]
op    = "drop_layer"
layer = "ThickGateOx"
