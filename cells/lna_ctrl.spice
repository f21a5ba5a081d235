* ============================================================================
* lna_ctrl.spice  --  control buffers and power-down clamps
* ============================================================================

.subckt lna_ctrl pd_in fs_in lp_in pd pd_b fs fs_b lp lp_b vbp vb2 vcas vbp2 vdd vss

* control buffers
* drive 2 keeps the edges sharp into the switch and clamp gates
XBPD  pd   pd_in vdd vss sg13g2_buf_2
XIPD  pd_b pd    vdd vss sg13g2_inv_2
XBFS  fs   fs_in vdd vss sg13g2_buf_2
XIFS  fs_b fs    vdd vss sg13g2_inv_2

* listen-mode select
* drive 1 is enough, because the mode switches' gates may take nanoseconds
XBLP  lp   lp_in vdd vss sg13g2_buf_1
XILP  lp_b lp    vdd vss sg13g2_inv_1

* power-down clamps
* each holds its line at the rail that turns its devices off
* vbp2 gets the wider clamp, because 10 pF of filter hang on it
XCBP  vbp  pd_b vdd  vdd sg13_lv_pmos w=2u l=0.13u ng=1
XCBP2 vbp2 pd_b vdd  vdd sg13_lv_pmos w=4u l=0.13u ng=1
XCB2  vb2  pd   vss  vss sg13_lv_nmos w=2u l=0.13u ng=1
XCCS  vcas pd   vss  vss sg13_lv_nmos w=1u l=0.13u ng=1

.ends lna_ctrl
