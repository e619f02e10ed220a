* ==============================================================================
* mirror_hv.spice: cascoded hv pmos mirror 1:1:2, schematic
* ==============================================================================

.subckt mirror_hv D0 D1 D2 G GC VDD

* ------------------------------------------------------------------------------
* Mirror
* ------------------------------------------------------------------------------

XM0 X0 G  VDD VDD sg13_hv_pmos w=8u  l=2u ng=4
XM1 X1 G  VDD VDD sg13_hv_pmos w=8u  l=2u ng=4
XM2 X2 G  VDD VDD sg13_hv_pmos w=16u l=2u ng=8

* ------------------------------------------------------------------------------
* Cascodes
* ------------------------------------------------------------------------------

XC0 D0 GC X0  VDD sg13_hv_pmos w=8u  l=1u ng=4
XC1 D1 GC X1  VDD sg13_hv_pmos w=8u  l=1u ng=4
XC2 D2 GC X2  VDD sg13_hv_pmos w=16u l=1u ng=8

.ends mirror_hv
