# The contact nearest the middle of the left side moved 5 nm up, which widens
# a 180 nm gap to 185 nm, Cnt.b + 5 nm, at the limit
array  = "mirror_hv"
expect = "pass"

[[edit]]
op    = "shift_contact"
side  = "left"
which = "middle"
by    = 5
