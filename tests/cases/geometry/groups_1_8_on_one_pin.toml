# A 1:8 pair with the eight outer units on one pin B and the centre unit
# on A, as a PTAT pair is wired
array  = "hbt_array_3x3"
groups = [1, 8]
expect = "pass"

[[edit]]
op    = "terminal_per_group"
names = ["A", "B"]
