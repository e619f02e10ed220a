# The GDS holds the array under another name
array  = "hbt_array_3x3"
expect = "fail"
check  = "input"
says   = "holds no cell hbt_array_3x3"

[[edit]]
op   = "rename_top"
name = "hbt_array_other"
