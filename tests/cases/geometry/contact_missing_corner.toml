# The contact on the lower-left corner of the ring removed, which leaves half
# a contact and one gap from the corner point (80 + 180 nm)
array  = "hbt_array_3x3"
expect = "fail"
check  = "ring"
says   = "bottom side: 260 nm without a contact"

[[edit]]
op    = "drop_contact"
side  = "bottom"
which = "corner"
