# Via1 between the emitter rails and the ring removed, the ground pin deleted
# and VSS texts put on the rails, which leaves the ring floating
array  = "hbt_array_3x3"
expect = "fail"
check  = "ring"
holds  = "Metal1 closes a ring at least 600 nm wide"
says   = "the ring's Metal1 on no pin, not on VSS"

[[edit]]
op = "float_ring"
