# The drain via of the first A island moved from the DA track to the DB track
# above it, which puts both its fingers on DB
array  = "pair_lv"
expect = "fail"
check  = "units"
says   = "finger (2, 0) at (5410, 4300): drain reaches DB, the record gives DA"

[[edit]]
op     = "move_via"
row    = 0
island = 1
strip  = 1
track  = 1
