# The emitter bar of one row tied to the ring as well, which shorts VE to VSS
array  = "hbt_bias_pair"
expect = "fail"
check  = "units"
says   = "pins VE and VSS are one net"

[[edit]]
op  = "tie_emitter_row"
row = 3
