# The left dummy island deleted from the layout, its fingers kept in the record
array  = "pair_lv"
expect = "fail"
check  = "units"
says   = "recorded finger (1, 0) has no gate at (3520, 4300)"

[[edit]]
op     = "delete_island"
row    = 0
island = 0
