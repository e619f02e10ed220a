* ==============================================================================
* mirror_lv_short_cascode.spice: cascoded lv pmos mirror 1:1, schematic
* ==============================================================================

.subckt mirror_lv_short_cascode D0 D1 G GC VDD

* ------------------------------------------------------------------------------
* Mirror
* ------------------------------------------------------------------------------

XM0 X0 G  VDD VDD sg13_lv_pmos w=8u l=1u    ng=4
XM1 X1 G  VDD VDD sg13_lv_pmos w=8u l=1u    ng=4

* ------------------------------------------------------------------------------
* Cascodes
* ------------------------------------------------------------------------------

XC0 D0 GC X0  VDD sg13_lv_pmos w=8u l=0.85u ng=4
XC1 D1 GC X1  VDD sg13_lv_pmos w=8u l=0.85u ng=4

.ends mirror_lv_short_cascode
