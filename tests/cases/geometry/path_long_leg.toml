# Metal1 L path 2 um wide from the top side, leg 3 um, island 200 nm
# past its end with pin X, separate in any reading
array  = "hbt_array_3x3"
expect = "pass"

[[edit]]
op     = "path_hook"
width  = 2000
rise   = 10000
leg    = 3000
island = [4200, -1000, 5000, 1000]
pin    = "X"
