# Every NWell shape removed, the ring's and the devices'
array  = "mirror_hv"
expect = "fail"
check  = "ring"
says   = "of the ring's Activ lies outside NWell"

[[edit]]
op    = "drop_layer"
layer = "NWell"
