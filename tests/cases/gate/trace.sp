* Stand-in for sg13g2_slgcp_1 in the rule tests of tests/gate.test
* GCLK copies SCE, so that a test drives the very GCLK trace the rule judges.
.subckt sg13g2_slgcp_1 GCLK CLK GATE SCE VDD VSS
bcopy GCLK VSS v=v(SCE)
.ends
