# A record that leaves the emitter net out, so its dummies on VE read as off
# the ground
array  = "hbt_bias_pair"
expect = "fail"
check  = "input"
says   = "dummy at (0, 0) is on VE, not on VSS"

[[edit]]
op   = "record_replace"
from = "emitter = \"VE\"\n"
to   = ""
