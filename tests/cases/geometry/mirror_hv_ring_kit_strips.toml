# The ring's contacts redrawn as four abutting strips of the kit's tap
# cells, the side strips between the full-width bottom and top strips
array  = "mirror_hv"
expect = "pass"

[[edit]]
op = "kit_strips"
