* ============================================================================
* kerf_lna.spice  --  kerf-lna top level
* ============================================================================

.include cells/lna_core.spice
.include cells/lna_bias.spice
.include cells/lna_ctrl.spice

.subckt kerf_lna rfin rfout pd fs lp vdd vss
XCORE rfin rfout vbp vbpr vb2 vcas vb3 vbp2 vbp2r fs_i fs_b vdd vss lna_core
XBIAS vbpr vb2 vcas vb3 vbp2 vbp2r pd_i pd_b lp_i lp_b vdd vss lna_bias
XCTRL pd fs lp pd_i pd_b fs_i fs_b lp_i lp_b vbp vb2 vcas vbp2 vdd vss lna_ctrl
.ends kerf_lna
