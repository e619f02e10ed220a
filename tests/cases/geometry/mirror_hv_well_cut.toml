# The ring's NWell cut by a 100 nm frame 200 nm inside the hole, which leaves
# the ring on a well of its own, apart from the wells of the devices
array  = "mirror_hv"
expect = "fail"
check  = "ring"
holds  = "the ring's Activ lies inside NWell"
says   = "the ring's NWell holds 0 of the 40 fingers"

[[edit]]
op    = "cut_well"
width = 100
inset = 200
