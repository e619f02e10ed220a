* ==============================================================================
* cap_array.spice: sampling capacitors, two sides of ten MIM units
* ==============================================================================

.subckt cap_array BP0 BP1 BP2 BP3 BP4 BP5 BP6 BP7 BP8 BP9 TP
+ BN0 BN1 BN2 BN3 BN4 BN5 BN6 BN7 BN8 BN9 TN VSS

* side P, a bottom plate a unit, one top plate
XP0 TP BP0 cap_cmim w=12.86u l=12.86u
XP1 TP BP1 cap_cmim w=12.86u l=12.86u
XP2 TP BP2 cap_cmim w=12.86u l=12.86u
XP3 TP BP3 cap_cmim w=12.86u l=12.86u
XP4 TP BP4 cap_cmim w=12.86u l=12.86u
XP5 TP BP5 cap_cmim w=12.86u l=12.86u
XP6 TP BP6 cap_cmim w=12.86u l=12.86u
XP7 TP BP7 cap_cmim w=12.86u l=12.86u
XP8 TP BP8 cap_cmim w=12.86u l=12.86u
XP9 TP BP9 cap_cmim w=12.86u l=12.86u

* side N
XN0 TN BN0 cap_cmim w=12.86u l=12.86u
XN1 TN BN1 cap_cmim w=12.86u l=12.86u
XN2 TN BN2 cap_cmim w=12.86u l=12.86u
XN3 TN BN3 cap_cmim w=12.86u l=12.86u
XN4 TN BN4 cap_cmim w=12.86u l=12.86u
XN5 TN BN5 cap_cmim w=12.86u l=12.86u
XN6 TN BN6 cap_cmim w=12.86u l=12.86u
XN7 TN BN7 cap_cmim w=12.86u l=12.86u
XN8 TN BN8 cap_cmim w=12.86u l=12.86u
XN9 TN BN9 cap_cmim w=12.86u l=12.86u

* dummy ring of 3 um strips, both plates on VSS
* corners
XD0  VSS VSS cap_cmim w=3u l=3u
XD1  VSS VSS cap_cmim w=3u l=3u
XD2  VSS VSS cap_cmim w=3u l=3u
XD3  VSS VSS cap_cmim w=3u l=3u
* beside the rows
XD4  VSS VSS cap_cmim w=3u l=12.86u
XD5  VSS VSS cap_cmim w=3u l=12.86u
XD6  VSS VSS cap_cmim w=3u l=12.86u
XD7  VSS VSS cap_cmim w=3u l=12.86u
* above and below the columns
XD8  VSS VSS cap_cmim w=12.86u l=3u
XD9  VSS VSS cap_cmim w=12.86u l=3u
XD10 VSS VSS cap_cmim w=12.86u l=3u
XD11 VSS VSS cap_cmim w=12.86u l=3u
XD12 VSS VSS cap_cmim w=12.86u l=3u
XD13 VSS VSS cap_cmim w=12.86u l=3u
XD14 VSS VSS cap_cmim w=12.86u l=3u
XD15 VSS VSS cap_cmim w=12.86u l=3u
XD16 VSS VSS cap_cmim w=12.86u l=3u
XD17 VSS VSS cap_cmim w=12.86u l=3u
XD18 VSS VSS cap_cmim w=12.86u l=3u
XD19 VSS VSS cap_cmim w=12.86u l=3u
XD20 VSS VSS cap_cmim w=12.86u l=3u
XD21 VSS VSS cap_cmim w=12.86u l=3u
XD22 VSS VSS cap_cmim w=12.86u l=3u
XD23 VSS VSS cap_cmim w=12.86u l=3u
XD24 VSS VSS cap_cmim w=12.86u l=3u
XD25 VSS VSS cap_cmim w=12.86u l=3u
XD26 VSS VSS cap_cmim w=12.86u l=3u
XD27 VSS VSS cap_cmim w=12.86u l=3u

.ends cap_array
