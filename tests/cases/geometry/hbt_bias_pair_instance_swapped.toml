# One instance of the QA unit swapped with its neighbour of QB, so the unit
# on QA moves a quarter pitch off the centre while each group still holds
# its count
array  = "hbt_bias_pair"
expect = "fail"
check  = "centroid"
says   = "unit 0 on QA centroid is 1450.0 nm"

[[edit]]
op     = "swap_instances"
first  = [3, 3]
second = [4, 3]
