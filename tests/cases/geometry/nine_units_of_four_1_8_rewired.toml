# hbt_array_9x4 1:8 on one pin, the layout wiring the B instance at (1,1)
# to A, record unchanged
array  = "hbt_array_9x4"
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
