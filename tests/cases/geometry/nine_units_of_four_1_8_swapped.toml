# Units of four instances in groups of one and eight, the eight on one pin
# B, with the instance of unit 0 at grid (3,3) exchanged with the unit-1
# instance beside it at (4,3). Unit 0 moves a quarter of the 5800 nm column
# pitch (1450 nm), and the 32 instances on B move 5800/32 = 181.25 nm back.
array  = "hbt_array_9x4"
groups = [1, 8]
expect = "fail"
check  = "centroid"
says   = "units 1, 2, 3, 4, 5, 6, 7, 8 on B centroid is -181.2 nm in x and 0.0 nm in y"

[[edit]]
op    = "terminal_per_group"
names = ["A", "B"]

[[edit]]
op     = "swap_instances"
first  = [3, 3]
second = [4, 3]
