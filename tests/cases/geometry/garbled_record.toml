# A record whose unit table is never closed
array  = "hbt_array_3x3"
expect = "fail"
check  = "input"
says   = "record is garbled"

[[edit]]
op   = "record_text"
text = "cell = \"hbt_array_3x3\"\nground = \"VSS\"\n[[unit\ngrid = [0, 0]\n"
