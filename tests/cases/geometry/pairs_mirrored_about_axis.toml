# Each pair reflected about the vertical axis through the array centre in
# place of the centre point, in layout and record alike. Every unit is then
# centred in x only. Unit 3 holds pairs in active rows 0 and 2, so it lies
# 1.5 row pitches (9315 nm) below the centre.
array  = "hbt_array_9x4"
expect = "fail"
check  = "centroid"
says   = "unit 3 on N3 centroid is 0.0 nm in x and -9315.0 nm in y"

[[edit]]
op = "mirror_about_axis"
