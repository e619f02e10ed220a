* ==============================================================================
* mirror_lv.spice: lv nmos mirror 1:2, schematic
* ==============================================================================

.subckt mirror_lv D0 D1 G VSS

XM0 D0 G VSS VSS sg13_lv_nmos w=8u  l=1u ng=4
XM1 D1 G VSS VSS sg13_lv_nmos w=16u l=1u ng=8

.ends mirror_lv
