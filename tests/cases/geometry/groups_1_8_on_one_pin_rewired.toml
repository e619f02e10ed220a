# The 1:8 pair with one of the eight, at grid (1, 1), wired to the single
# unit's pin A while the record keeps it on B
array  = "hbt_array_3x3"
groups = [1, 8]
expect = "fail"
check  = "units"
says   = "instance (1, 1) at (10150, 10540): collector on A, the record gives B"

[[edit]]
op    = "terminal_per_group"
names = ["A", "B"]

[[edit]]
op       = "rewire_instance"
grid     = [1, 1]
terminal = "A"
