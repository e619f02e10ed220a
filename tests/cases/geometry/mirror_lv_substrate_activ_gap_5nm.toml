# A 5 nm slit across the bottom side of the substrate ring of an nmos mirror
# in Activ only
array  = "mirror_lv"
expect = "fail"
check  = "ring"
says   = "Activ under pSD forms no closed ring 600 nm wide around the 16 fingers"

[[edit]]
op     = "gap"
side   = "bottom"
size   = 5
layers = ["Activ"]
