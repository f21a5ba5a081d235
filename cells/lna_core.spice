* ============================================================================
* lna_core.spice  --  matching and cancelling stages, drawn core
* ============================================================================

.include cells/lna_match.spice
.include cells/lna_cancel.spice

.subckt lna_core rfin rfout vbp vbpr vb2 vcas vb3 vbp2 vbp2r fs fs_b vdd vss
XMATCH  rfin y vbp vbpr vdd vss lna_match
XCANCEL rfin y rfout vb2 vcas vb3 vbp2 vbp2r fs fs_b vdd vss lna_cancel
.ends lna_core
