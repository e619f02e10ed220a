# Every pin text on the kit's label datatype 25 instead of the pin datatype
array  = "hbt_array_9x4"
expect = "pass"

[[edit]]
op = "label_datatype"
