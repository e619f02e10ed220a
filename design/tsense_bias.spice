* ==============================================================================
* tsense_bias.spice: PTAT bias generator of the sensor, schematic
* ==============================================================================

.subckt tsense_bias VDD VSS VBP VBPC QA

* ------------------------------------------------------------------------------
* PTAT core
* ------------------------------------------------------------------------------

* cascoded sources of the two branches
XPA  SA   VBP  VDD VDD sg13_hv_pmos w=8u l=2u
XPAC TA   VBPC SA  VDD sg13_hv_pmos w=8u l=1u
XPB  SB   VBP  VDD VDD sg13_hv_pmos w=8u l=2u
XPBC TB   VBPC SB  VDD sg13_hv_pmos w=8u l=1u

* string: eight segments raise each input, two set the current
XRA1 TA   RA1  VSS rppd w=0.5u l=54u
XRA2 RA1  RA2  VSS rppd w=0.5u l=54u
XRA3 RA2  RA3  VSS rppd w=0.5u l=54u
XRA4 RA3  RA4  VSS rppd w=0.5u l=54u
XRA5 RA4  RA5  VSS rppd w=0.5u l=54u
XRA6 RA5  RA6  VSS rppd w=0.5u l=54u
XRA7 RA6  RA7  VSS rppd w=0.5u l=54u
XRA8 RA7  QA   VSS rppd w=0.5u l=54u
XRB1 TB   RB1  VSS rppd w=0.5u l=54u
XRB2 RB1  RB2  VSS rppd w=0.5u l=54u
XRB3 RB2  RB3  VSS rppd w=0.5u l=54u
XRB4 RB3  RB4  VSS rppd w=0.5u l=54u
XRB5 RB4  RB5  VSS rppd w=0.5u l=54u
XRB6 RB5  RB6  VSS rppd w=0.5u l=54u
XRB7 RB6  RB7  VSS rppd w=0.5u l=54u
XRB8 RB7  QR   VSS rppd w=0.5u l=54u
XR1  QR   R1   VSS rppd w=0.5u l=54u
XR2  R1   QB   VSS rppd w=0.5u l=54u

* one npn13G2 against eight
XQA  QA   QA   VSS VSS npn13G2 le=0.9u we=0.07u
XQB1 QB   QB   VSS VSS npn13G2 le=0.9u we=0.07u
XQB2 QB   QB   VSS VSS npn13G2 le=0.9u we=0.07u
XQB3 QB   QB   VSS VSS npn13G2 le=0.9u we=0.07u
XQB4 QB   QB   VSS VSS npn13G2 le=0.9u we=0.07u
XQB5 QB   QB   VSS VSS npn13G2 le=0.9u we=0.07u
XQB6 QB   QB   VSS VSS npn13G2 le=0.9u we=0.07u
XQB7 QB   QB   VSS VSS npn13G2 le=0.9u we=0.07u
XQB8 QB   QB   VSS VSS npn13G2 le=0.9u we=0.07u

* ------------------------------------------------------------------------------
* Loop amplifier
* ------------------------------------------------------------------------------

* The load is half as dense as the sources, so a state with both inputs
* driven into triode cannot hold the loop at a high current
XM1  AD   TB   TAIL VSS sg13_hv_nmos w=20u l=2u
XM2  VBP  TA   TAIL VSS sg13_hv_nmos w=20u l=2u
XML1 AD   AD   VDD  VDD sg13_hv_pmos w=8u l=4u
XML2 VBP  AD   VDD  VDD sg13_hv_pmos w=8u l=4u
XMT  TAIL VBN  VSS  VSS sg13_hv_nmos w=4u l=4u
XCC  VBP  VDD  cap_cmim w=25u l=25u

* Start-up: a third input on VBN takes the tail whenever both inputs sit
* below it, which pulls VBP down until the pair takes over
XMX  VBP  VBN  TAIL VSS sg13_hv_nmos w=4u l=4u

* tail reference from the supply alone, so the amplifier never starves
XPF1 RF1  VSS  VDD  VDD sg13_hv_pmos w=0.3u l=20u
XPF2 RF2  VSS  RF1  VDD sg13_hv_pmos w=0.3u l=20u
XPF3 RF3  VSS  RF2  VDD sg13_hv_pmos w=0.3u l=20u
XPF4 VBN  VSS  RF3  VDD sg13_hv_pmos w=0.3u l=20u
XMN  VBN  VBN  VSS  VSS sg13_hv_nmos w=4u l=4u

* ------------------------------------------------------------------------------
* Cascode gate
* ------------------------------------------------------------------------------

XPN  VNC  VBP  VDD  VDD sg13_hv_pmos w=2u l=2u
XMNC VNC  VNC  VSS  VSS sg13_hv_nmos w=4u l=4u
XPC  VBPC VBPC VDD  VDD sg13_hv_pmos w=1u l=8u
XMC  VBPC VNC  VSS  VSS sg13_hv_nmos w=4u l=4u

.ends tsense_bias
