* ==============================================================================
* pair_hv.spice: hv pmos input pair of the amplifier, schematic
* ==============================================================================

.subckt pair_hv INP INN DA DB TAIL VDD

XMA DA INP TAIL VDD sg13_hv_pmos w=80u l=2.5u ng=8
XMB DB INN TAIL VDD sg13_hv_pmos w=80u l=2.5u ng=8

.ends pair_hv
