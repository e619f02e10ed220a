* ==============================================================================
* hbt_array_9x4.spice: sensing-core npn13G2 array of four-instance units,
* schematic
* ==============================================================================

.subckt hbt_array_9x4 N0 N1 N2 N3 N4 N5 N6 N7 N8 VSS

* active units, each of four parallel diode-connected instances
XQ0a N0 N0 VSS VSS npn13G2 le=0.9u we=0.07u
XQ0b N0 N0 VSS VSS npn13G2 le=0.9u we=0.07u
XQ0c N0 N0 VSS VSS npn13G2 le=0.9u we=0.07u
XQ0d N0 N0 VSS VSS npn13G2 le=0.9u we=0.07u

XQ1a N1 N1 VSS VSS npn13G2 le=0.9u we=0.07u
XQ1b N1 N1 VSS VSS npn13G2 le=0.9u we=0.07u
XQ1c N1 N1 VSS VSS npn13G2 le=0.9u we=0.07u
XQ1d N1 N1 VSS VSS npn13G2 le=0.9u we=0.07u

XQ2a N2 N2 VSS VSS npn13G2 le=0.9u we=0.07u
XQ2b N2 N2 VSS VSS npn13G2 le=0.9u we=0.07u
XQ2c N2 N2 VSS VSS npn13G2 le=0.9u we=0.07u
XQ2d N2 N2 VSS VSS npn13G2 le=0.9u we=0.07u

XQ3a N3 N3 VSS VSS npn13G2 le=0.9u we=0.07u
XQ3b N3 N3 VSS VSS npn13G2 le=0.9u we=0.07u
XQ3c N3 N3 VSS VSS npn13G2 le=0.9u we=0.07u
XQ3d N3 N3 VSS VSS npn13G2 le=0.9u we=0.07u

XQ4a N4 N4 VSS VSS npn13G2 le=0.9u we=0.07u
XQ4b N4 N4 VSS VSS npn13G2 le=0.9u we=0.07u
XQ4c N4 N4 VSS VSS npn13G2 le=0.9u we=0.07u
XQ4d N4 N4 VSS VSS npn13G2 le=0.9u we=0.07u

XQ5a N5 N5 VSS VSS npn13G2 le=0.9u we=0.07u
XQ5b N5 N5 VSS VSS npn13G2 le=0.9u we=0.07u
XQ5c N5 N5 VSS VSS npn13G2 le=0.9u we=0.07u
XQ5d N5 N5 VSS VSS npn13G2 le=0.9u we=0.07u

XQ6a N6 N6 VSS VSS npn13G2 le=0.9u we=0.07u
XQ6b N6 N6 VSS VSS npn13G2 le=0.9u we=0.07u
XQ6c N6 N6 VSS VSS npn13G2 le=0.9u we=0.07u
XQ6d N6 N6 VSS VSS npn13G2 le=0.9u we=0.07u

XQ7a N7 N7 VSS VSS npn13G2 le=0.9u we=0.07u
XQ7b N7 N7 VSS VSS npn13G2 le=0.9u we=0.07u
XQ7c N7 N7 VSS VSS npn13G2 le=0.9u we=0.07u
XQ7d N7 N7 VSS VSS npn13G2 le=0.9u we=0.07u

XQ8a N8 N8 VSS VSS npn13G2 le=0.9u we=0.07u
XQ8b N8 N8 VSS VSS npn13G2 le=0.9u we=0.07u
XQ8c N8 N8 VSS VSS npn13G2 le=0.9u we=0.07u
XQ8d N8 N8 VSS VSS npn13G2 le=0.9u we=0.07u

* dummy ring of 28, every terminal on VSS
XD0   VSS VSS VSS VSS npn13G2 le=0.9u we=0.07u
XD1   VSS VSS VSS VSS npn13G2 le=0.9u we=0.07u
XD2   VSS VSS VSS VSS npn13G2 le=0.9u we=0.07u
XD3   VSS VSS VSS VSS npn13G2 le=0.9u we=0.07u
XD4   VSS VSS VSS VSS npn13G2 le=0.9u we=0.07u
XD5   VSS VSS VSS VSS npn13G2 le=0.9u we=0.07u
XD6   VSS VSS VSS VSS npn13G2 le=0.9u we=0.07u
XD7   VSS VSS VSS VSS npn13G2 le=0.9u we=0.07u
XD8   VSS VSS VSS VSS npn13G2 le=0.9u we=0.07u
XD9   VSS VSS VSS VSS npn13G2 le=0.9u we=0.07u
XD10  VSS VSS VSS VSS npn13G2 le=0.9u we=0.07u
XD11  VSS VSS VSS VSS npn13G2 le=0.9u we=0.07u
XD12  VSS VSS VSS VSS npn13G2 le=0.9u we=0.07u
XD13  VSS VSS VSS VSS npn13G2 le=0.9u we=0.07u
XD14  VSS VSS VSS VSS npn13G2 le=0.9u we=0.07u
XD15  VSS VSS VSS VSS npn13G2 le=0.9u we=0.07u
XD16  VSS VSS VSS VSS npn13G2 le=0.9u we=0.07u
XD17  VSS VSS VSS VSS npn13G2 le=0.9u we=0.07u
XD18  VSS VSS VSS VSS npn13G2 le=0.9u we=0.07u
XD19  VSS VSS VSS VSS npn13G2 le=0.9u we=0.07u
XD20  VSS VSS VSS VSS npn13G2 le=0.9u we=0.07u
XD21  VSS VSS VSS VSS npn13G2 le=0.9u we=0.07u
XD22  VSS VSS VSS VSS npn13G2 le=0.9u we=0.07u
XD23  VSS VSS VSS VSS npn13G2 le=0.9u we=0.07u
XD24  VSS VSS VSS VSS npn13G2 le=0.9u we=0.07u
XD25  VSS VSS VSS VSS npn13G2 le=0.9u we=0.07u
XD26  VSS VSS VSS VSS npn13G2 le=0.9u we=0.07u
XD27  VSS VSS VSS VSS npn13G2 le=0.9u we=0.07u

.ends hbt_array_9x4
