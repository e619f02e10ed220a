# The sampling array as built: two mirrored sides of ten units in a ring of
# 28 dummies
array  = "cap_array"
expect = "pass"
