# The ring of kit strips with the lowest contact on the centre line of the
# left side removed, the bottom strip's contact in the lower-left corner.
# The corner square then holds no contact, so the left side is reached from
# the bottom centre line, 300 nm below the hole, and its strip's first
# contact lies 115 nm into it.
array  = "hbt_array_3x3"
expect = "fail"
check  = "ring"
says   = "left side: 415 nm without a contact"

[[edit]]
op = "kit_strips"

[[edit]]
op    = "drop_contact"
side  = "left"
which = "corner"
