* ==============================================================================
* hbt_array_3x3.spice: sensing-core npn13G2 array, schematic
* ==============================================================================

.subckt hbt_array_3x3 N0 N1 N2 N3 N4 N5 N6 N7 N8 VSS

* active units, diode connected
XQ0 N0 N0 VSS VSS npn13G2 le=0.9u we=0.07u
XQ1 N1 N1 VSS VSS npn13G2 le=0.9u we=0.07u
XQ2 N2 N2 VSS VSS npn13G2 le=0.9u we=0.07u
XQ3 N3 N3 VSS VSS npn13G2 le=0.9u we=0.07u
XQ4 N4 N4 VSS VSS npn13G2 le=0.9u we=0.07u
XQ5 N5 N5 VSS VSS npn13G2 le=0.9u we=0.07u
XQ6 N6 N6 VSS VSS npn13G2 le=0.9u we=0.07u
XQ7 N7 N7 VSS VSS npn13G2 le=0.9u we=0.07u
XQ8 N8 N8 VSS VSS npn13G2 le=0.9u we=0.07u

* dummy ring, every terminal on VSS
XD0  VSS VSS VSS VSS npn13G2 le=0.9u we=0.07u
XD1  VSS VSS VSS VSS npn13G2 le=0.9u we=0.07u
XD2  VSS VSS VSS VSS npn13G2 le=0.9u we=0.07u
XD3  VSS VSS VSS VSS npn13G2 le=0.9u we=0.07u
XD4  VSS VSS VSS VSS npn13G2 le=0.9u we=0.07u
XD5  VSS VSS VSS VSS npn13G2 le=0.9u we=0.07u
XD6  VSS VSS VSS VSS npn13G2 le=0.9u we=0.07u
XD7  VSS VSS VSS VSS npn13G2 le=0.9u we=0.07u
XD8  VSS VSS VSS VSS npn13G2 le=0.9u we=0.07u
XD9  VSS VSS VSS VSS npn13G2 le=0.9u we=0.07u
XD10 VSS VSS VSS VSS npn13G2 le=0.9u we=0.07u
XD11 VSS VSS VSS VSS npn13G2 le=0.9u we=0.07u
XD12 VSS VSS VSS VSS npn13G2 le=0.9u we=0.07u
XD13 VSS VSS VSS VSS npn13G2 le=0.9u we=0.07u
XD14 VSS VSS VSS VSS npn13G2 le=0.9u we=0.07u
XD15 VSS VSS VSS VSS npn13G2 le=0.9u we=0.07u

.ends hbt_array_3x3
