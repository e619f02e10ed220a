# Every Metal2 rectangle written as a GDS path of the same outline with
# flush ends, as KLayout and Magic draw wires
array  = "pair_lv"
expect = "pass"

[[edit]]
op   = "metal2_as_paths"
ends = "flush"
