* ==============================================================================
* pair_lv.spice: lv nmos differential pair, schematic
* ==============================================================================

.subckt pair_lv INP INN DA DB TAIL VSS

XMA DA INP TAIL VSS sg13_lv_nmos w=16u l=1u ng=4
XMB DB INN TAIL VSS sg13_lv_nmos w=16u l=1u ng=4

.ends pair_lv
