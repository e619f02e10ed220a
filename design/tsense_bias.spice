* ==============================================================================
* tsense_bias.spice: PTAT bias generator of the sensor, schematic
* ==============================================================================

.subckt tsense_bias VDD VSS VBP VBPC QA

* ------------------------------------------------------------------------------
* PTAT core
* ------------------------------------------------------------------------------

* cascoded sources of the two branches
XPA  SA   VBP  VDD VDD sg13_hv_pmos w=8u l=2u
XPAC QA   VBPC SA  VDD sg13_hv_pmos w=8u l=1u
XPB  SB   VBP  VDD VDD sg13_hv_pmos w=8u l=2u
XPBC TB   VBPC SB  VDD sg13_hv_pmos w=8u l=1u

* loop resistor from QR down to the eight npn13G2
XR1  TB   R1   VSS rppd w=0.5u l=54u
XR2  R1   QB   VSS rppd w=0.5u l=54u

* both emitters on one node, raised by the sum of the branch currents, so a
* mismatch of the branch sources reaches the inputs as common mode
XRE1 VE   RE1  VSS rppd w=0.5u l=54u
XRE2 RE1  RE2  VSS rppd w=0.5u l=54u
XRE3 RE2  RE3  VSS rppd w=0.5u l=54u
XRE4 RE3  VSS  VSS rppd w=0.5u l=54u

* four npn13G2 against thirty-two, each unit of four
XQA1  QA   QA   VE  VSS npn13G2 le=0.9u we=0.07u
XQA2  QA   QA   VE  VSS npn13G2 le=0.9u we=0.07u
XQA3  QA   QA   VE  VSS npn13G2 le=0.9u we=0.07u
XQA4  QA   QA   VE  VSS npn13G2 le=0.9u we=0.07u
XQB1  QB   QB   VE  VSS npn13G2 le=0.9u we=0.07u
XQB2  QB   QB   VE  VSS npn13G2 le=0.9u we=0.07u
XQB3  QB   QB   VE  VSS npn13G2 le=0.9u we=0.07u
XQB4  QB   QB   VE  VSS npn13G2 le=0.9u we=0.07u
XQB5  QB   QB   VE  VSS npn13G2 le=0.9u we=0.07u
XQB6  QB   QB   VE  VSS npn13G2 le=0.9u we=0.07u
XQB7  QB   QB   VE  VSS npn13G2 le=0.9u we=0.07u
XQB8  QB   QB   VE  VSS npn13G2 le=0.9u we=0.07u
XQB9  QB   QB   VE  VSS npn13G2 le=0.9u we=0.07u
XQB10 QB   QB   VE  VSS npn13G2 le=0.9u we=0.07u
XQB11 QB   QB   VE  VSS npn13G2 le=0.9u we=0.07u
XQB12 QB   QB   VE  VSS npn13G2 le=0.9u we=0.07u
XQB13 QB   QB   VE  VSS npn13G2 le=0.9u we=0.07u
XQB14 QB   QB   VE  VSS npn13G2 le=0.9u we=0.07u
XQB15 QB   QB   VE  VSS npn13G2 le=0.9u we=0.07u
XQB16 QB   QB   VE  VSS npn13G2 le=0.9u we=0.07u
XQB17 QB   QB   VE  VSS npn13G2 le=0.9u we=0.07u
XQB18 QB   QB   VE  VSS npn13G2 le=0.9u we=0.07u
XQB19 QB   QB   VE  VSS npn13G2 le=0.9u we=0.07u
XQB20 QB   QB   VE  VSS npn13G2 le=0.9u we=0.07u
XQB21 QB   QB   VE  VSS npn13G2 le=0.9u we=0.07u
XQB22 QB   QB   VE  VSS npn13G2 le=0.9u we=0.07u
XQB23 QB   QB   VE  VSS npn13G2 le=0.9u we=0.07u
XQB24 QB   QB   VE  VSS npn13G2 le=0.9u we=0.07u
XQB25 QB   QB   VE  VSS npn13G2 le=0.9u we=0.07u
XQB26 QB   QB   VE  VSS npn13G2 le=0.9u we=0.07u
XQB27 QB   QB   VE  VSS npn13G2 le=0.9u we=0.07u
XQB28 QB   QB   VE  VSS npn13G2 le=0.9u we=0.07u
XQB29 QB   QB   VE  VSS npn13G2 le=0.9u we=0.07u
XQB30 QB   QB   VE  VSS npn13G2 le=0.9u we=0.07u
XQB31 QB   QB   VE  VSS npn13G2 le=0.9u we=0.07u
XQB32 QB   QB   VE  VSS npn13G2 le=0.9u we=0.07u

* ------------------------------------------------------------------------------
* Loop amplifier
* ------------------------------------------------------------------------------

* The load is half as dense as the sources, so a state with both inputs
* driven into triode cannot hold the loop at a high current
XM1  AD   TB   TAIL VSS sg13_hv_nmos w=40u l=4u
XM2  VBP  QA   TAIL VSS sg13_hv_nmos w=40u l=4u
XML1 AD   AD   VDD  VDD sg13_hv_pmos w=16u l=8u
XML2 VBP  AD   VDD  VDD sg13_hv_pmos w=16u l=8u
XMT  TAIL VBN  VSS  VSS sg13_hv_nmos w=4u l=4u
XCC  VBP  VDD  cap_cmim w=35u l=35u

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
