* ============================================================================
* lna_cancel.spice  --  noise-cancelling path and its replicas
* ============================================================================

.subckt lna_cancel x y rfout vb2 vcas vb3 vbp2 vbp2r fs fs_b vdd vss

* ----------------------------------------------------------------------------
* Common-source path from X
* ----------------------------------------------------------------------------

* coupling from X
* 2 x 5.96 pF, five times M2's cascoded input or more; bottom plates face g2 to keep Cx low
XC2A  x    g2   cap_cmim w=63u l=63u
XC2B  x    g2   cap_cmim w=63u l=63u
* 3.84 kohm with 11.9 pF puts the high-pass corner near 3.5 MHz
XR2   vb2  g2   vss  rsil w=0.5u l=284u

* fast-settle switch FS2
* transmission gate, because at ss_cold both ends sit near 0.6 V
* at ss_cold only the NMOS conducts, which still settles C2 well inside the
* fast-settle hold
XFS2N vb2  fs   g2   vss  sg13_lv_nmos w=4u l=0.13u ng=2
XFS2P vb2  fs_b g2   vdd  sg13_lv_pmos w=8u l=0.13u ng=2

* M2a and cascode M2b
* raw gm2 near 125 mS at 10 mA; 5 um fingers
* M2b as wide as M2a for the least Vdsat, since rfout leaves the pair little room
XM2A  z2   g2   vss  vss  sg13_lv_nmos w=800u l=0.13u ng=160
XM2B  rfout vcas z2  vss  sg13_lv_nmos w=800u l=0.13u ng=160

* ----------------------------------------------------------------------------
* Source follower from Y
* ----------------------------------------------------------------------------

* coupling from Y
* 3.04 pF against the follower's bootstrapped gate
XC3   y    g3   cap_cmim w=45u l=45u
* 6 kohm with 3 pF puts the corner near 9 MHz
XR3   vb3  g3   vss  rsil w=0.5u l=440u

* fast-settle switch FS3
* transmission gate; g3 sits near vdd, where the PMOS does the work
* half of FS2, because C3 is a quarter of C2
XFS3N vb3  fs   g3   vss  sg13_lv_nmos w=2u l=0.13u ng=1
XFS3P vb3  fs_b g3   vdd  sg13_lv_pmos w=4u l=0.13u ng=1

* follower M3
* gm3 near 1/6 of the effective gm2; width sets rfout near vdd - 0.7 V
XM3   vdd  g3   rfout vss sg13_lv_nmos w=60u l=0.13u ng=12

* ----------------------------------------------------------------------------
* PMOS source at rfout
* ----------------------------------------------------------------------------

* M5 carries I2 - I3 + load
* 20 ohm of degeneration cuts its noise share and output conductance
XM5   rfout vbp2 s5  vdd  sg13_lv_pmos w=640u l=0.13u ng=128
XR5   vdd  s5   vss  rsil w=20u l=56u

* ----------------------------------------------------------------------------
* Bias-line capacitors
* ----------------------------------------------------------------------------

* Each stands beside the row that its line drives, so the line's wire lies
* inside its filter's series resistance and adds no noise at the gates.

* vbp2 filter, fed through RF2 in the bias
* 10 pF returned to vdd, as M5's source is; top plates on vbp2
XCF2A vbp2 vdd  cap_cmim w=43.13u l=78u
XCF2B vbp2 vdd  cap_cmim w=43.13u l=78u

* vcas ground for M2b
* 6 pF keeps the diode's noise below 30 MHz, since it reaches rfout through
* M2a's output conductance. Returned at M2a's source strap, never to z2,
* which would short the cascode.
XCCS  vcas vss  cap_cmim w=50.885u l=78u

* ----------------------------------------------------------------------------
* Replicas, 1/40 of the output branch
* ----------------------------------------------------------------------------

* vb2 replica
* wide-swing diode: M2r gate from the cascode's drain, so M2r sees M2a's Vds
XM2AR z2r  vb2  vss  vss  sg13_lv_nmos w=20u l=0.13u ng=4
XM2BR vb2  vcas z2r  vss  sg13_lv_nmos w=20u l=0.13u ng=4

* vbp2 replica
* sinks I2/40; the bias adds I3/40 at vbp2r, so M5r takes the rest
XM2AQ z2q  vb2  vss  vss  sg13_lv_nmos w=20u l=0.13u ng=4
XM2BQ vbp2r vcas z2q vss  sg13_lv_nmos w=20u l=0.13u ng=4
XM5R  vbp2r vbp2r s5r vdd sg13_lv_pmos w=16u l=0.13u ng=4
XR5R  vdd  s5r  vss  rsil w=0.5u l=56u

.ends lna_cancel
