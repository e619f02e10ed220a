# Metal1 of the left side moved 2 um inwards, still closed and 600 nm wide,
# which uncovers the contacts of that side
array  = "hbt_array_3x3"
expect = "fail"
check  = "ring"
holds  = "the ring's Metal1 is on VSS"
says   = "left side: 95 of 99 contacts not covered by the ring's Metal1"

[[edit]]
op   = "move_side"
side = "left"
by   = 2000
