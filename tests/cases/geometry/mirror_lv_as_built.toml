# The lv nmos mirror as built, 1:2 on D0 and D1 in one row
array  = "mirror_lv"
expect = "pass"
