# One unit drawn without its Vmim cuts, so its top plate reaches no TopMetal1
array  = "cap_array"
expect = "fail"
check  = "units"
says   = "top plate has no Vmim cut"

[[edit]]
op   = "unit_without_vmim"
grid = [3, 1]
