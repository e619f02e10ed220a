# The 1:8 pair with the groups in the other order, the eight on B first
array  = "hbt_array_3x3"
groups = [8, 1]
expect = "pass"

[[edit]]
op    = "terminal_per_group"
names = ["B", "A"]
