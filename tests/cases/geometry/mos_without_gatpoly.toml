# Every GatPoly shape removed, so that no gate is left to find
array  = "mirror_lv"
expect = "fail"
check  = "input"
says   = "the cell holds no gate, no GatPoly over Activ"

[[edit]]
op    = "drop_layer"
layer = "GatPoly"
