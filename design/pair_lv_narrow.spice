* ==============================================================================
* pair_lv_narrow.spice: lv nmos differential pair of narrow fingers, schematic
* ==============================================================================

.subckt pair_lv_narrow INP INN DA DB TAIL VSS

XMA DA INP TAIL VSS sg13_lv_nmos w=5.28u l=1u ng=4
XMB DB INN TAIL VSS sg13_lv_nmos w=5.28u l=1u ng=4

.ends pair_lv_narrow
