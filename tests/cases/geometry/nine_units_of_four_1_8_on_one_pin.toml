# Units of four instances in groups of one and eight, the eight units on
# one pin B, held about the centre together
array  = "hbt_array_9x4"
groups = [1, 8]
expect = "pass"

[[edit]]
op    = "terminal_per_group"
names = ["A", "B"]
