* ==============================================================================
* hbt_bias_pair.spice: bias generator's npn13G2 pair, four instances a unit
* ==============================================================================

.subckt hbt_bias_pair QA QB VE VSS

* the single unit, four diode-connected instances
XQAa QA QA VE VSS npn13G2 le=0.9u we=0.07u
XQAb QA QA VE VSS npn13G2 le=0.9u we=0.07u
XQAc QA QA VE VSS npn13G2 le=0.9u we=0.07u
XQAd QA QA VE VSS npn13G2 le=0.9u we=0.07u

* eight units of four on one node
XQB1a QB QB VE VSS npn13G2 le=0.9u we=0.07u
XQB1b QB QB VE VSS npn13G2 le=0.9u we=0.07u
XQB1c QB QB VE VSS npn13G2 le=0.9u we=0.07u
XQB1d QB QB VE VSS npn13G2 le=0.9u we=0.07u
XQB2a QB QB VE VSS npn13G2 le=0.9u we=0.07u
XQB2b QB QB VE VSS npn13G2 le=0.9u we=0.07u
XQB2c QB QB VE VSS npn13G2 le=0.9u we=0.07u
XQB2d QB QB VE VSS npn13G2 le=0.9u we=0.07u
XQB3a QB QB VE VSS npn13G2 le=0.9u we=0.07u
XQB3b QB QB VE VSS npn13G2 le=0.9u we=0.07u
XQB3c QB QB VE VSS npn13G2 le=0.9u we=0.07u
XQB3d QB QB VE VSS npn13G2 le=0.9u we=0.07u
XQB4a QB QB VE VSS npn13G2 le=0.9u we=0.07u
XQB4b QB QB VE VSS npn13G2 le=0.9u we=0.07u
XQB4c QB QB VE VSS npn13G2 le=0.9u we=0.07u
XQB4d QB QB VE VSS npn13G2 le=0.9u we=0.07u
XQB5a QB QB VE VSS npn13G2 le=0.9u we=0.07u
XQB5b QB QB VE VSS npn13G2 le=0.9u we=0.07u
XQB5c QB QB VE VSS npn13G2 le=0.9u we=0.07u
XQB5d QB QB VE VSS npn13G2 le=0.9u we=0.07u
XQB6a QB QB VE VSS npn13G2 le=0.9u we=0.07u
XQB6b QB QB VE VSS npn13G2 le=0.9u we=0.07u
XQB6c QB QB VE VSS npn13G2 le=0.9u we=0.07u
XQB6d QB QB VE VSS npn13G2 le=0.9u we=0.07u
XQB7a QB QB VE VSS npn13G2 le=0.9u we=0.07u
XQB7b QB QB VE VSS npn13G2 le=0.9u we=0.07u
XQB7c QB QB VE VSS npn13G2 le=0.9u we=0.07u
XQB7d QB QB VE VSS npn13G2 le=0.9u we=0.07u
XQB8a QB QB VE VSS npn13G2 le=0.9u we=0.07u
XQB8b QB QB VE VSS npn13G2 le=0.9u we=0.07u
XQB8c QB QB VE VSS npn13G2 le=0.9u we=0.07u
XQB8d QB QB VE VSS npn13G2 le=0.9u we=0.07u

* dummy ring, collector, base and emitter on VE
XD0  VE VE VE VSS npn13G2 le=0.9u we=0.07u
XD1  VE VE VE VSS npn13G2 le=0.9u we=0.07u
XD2  VE VE VE VSS npn13G2 le=0.9u we=0.07u
XD3  VE VE VE VSS npn13G2 le=0.9u we=0.07u
XD4  VE VE VE VSS npn13G2 le=0.9u we=0.07u
XD5  VE VE VE VSS npn13G2 le=0.9u we=0.07u
XD6  VE VE VE VSS npn13G2 le=0.9u we=0.07u
XD7  VE VE VE VSS npn13G2 le=0.9u we=0.07u
XD8  VE VE VE VSS npn13G2 le=0.9u we=0.07u
XD9  VE VE VE VSS npn13G2 le=0.9u we=0.07u
XD10 VE VE VE VSS npn13G2 le=0.9u we=0.07u
XD11 VE VE VE VSS npn13G2 le=0.9u we=0.07u
XD12 VE VE VE VSS npn13G2 le=0.9u we=0.07u
XD13 VE VE VE VSS npn13G2 le=0.9u we=0.07u
XD14 VE VE VE VSS npn13G2 le=0.9u we=0.07u
XD15 VE VE VE VSS npn13G2 le=0.9u we=0.07u
XD16 VE VE VE VSS npn13G2 le=0.9u we=0.07u
XD17 VE VE VE VSS npn13G2 le=0.9u we=0.07u
XD18 VE VE VE VSS npn13G2 le=0.9u we=0.07u
XD19 VE VE VE VSS npn13G2 le=0.9u we=0.07u
XD20 VE VE VE VSS npn13G2 le=0.9u we=0.07u
XD21 VE VE VE VSS npn13G2 le=0.9u we=0.07u
XD22 VE VE VE VSS npn13G2 le=0.9u we=0.07u
XD23 VE VE VE VSS npn13G2 le=0.9u we=0.07u
XD24 VE VE VE VSS npn13G2 le=0.9u we=0.07u
XD25 VE VE VE VSS npn13G2 le=0.9u we=0.07u
XD26 VE VE VE VSS npn13G2 le=0.9u we=0.07u
XD27 VE VE VE VSS npn13G2 le=0.9u we=0.07u

.ends hbt_bias_pair
