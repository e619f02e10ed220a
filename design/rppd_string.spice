* ==============================================================================
* rppd_string.spice: loop resistor of the bias generator, schematic
* ==============================================================================

.subckt rppd_string QR R1 QB VSS

* Terminal 1 of each segment is its bottom head, so the second segment,
* which runs down, has QB first
XR0  QR  R1  VSS rppd w=0.5u l=54u
XR1  QB  R1  VSS rppd w=0.5u l=54u

* dummies at both ends
XRD0 VSS VSS VSS rppd w=0.5u l=54u
XRD1 VSS VSS VSS rppd w=0.5u l=54u

.ends rppd_string
