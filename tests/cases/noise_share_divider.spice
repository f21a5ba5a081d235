* ============================================================================
* noise_share_divider.spice  --  divider written as a wire-resistance extraction
* ============================================================================

* Wires Rw0 to Rw3 join the pieces of in, out and vss as Magic names them
* (NET__suffix). XR2A and XR2B are two fingers of the shunt XR2.
.subckt divider in out vss
Rw0   in        in__w1    10
Rw1   in__w1    in__w2    20
XR1   in__w2    out__w1   res r=170
Rw2   out__w1   out       30
XR2A  out__w1   vss__w1   res r=480
XR2B  out__w1   vss__w1   res r=480
Rw3   vss__w1   vss       10
.ends divider

.subckt res a b r=100
R1    a     b     {r}
.ends res
