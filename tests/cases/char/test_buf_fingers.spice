* ------------------------------------------------------------------
* test_buf_fingers.spice    stand-in buffer with its output in fingers
* ------------------------------------------------------------------

.subckt test_buf A Y VDD VSS
XP1     MID  A    VDD  VDD  sg13_lv_pmos  w=1u    l=0.13u  ad=0.34p as=0.34p pd=2.68u ps=2.68u
XN1     MID  A    VSS  VSS  sg13_lv_nmos  w=1u    l=0.13u  ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP2A    Y    MID  VDD  VDD  sg13_lv_pmos  w=0.5u  l=0.13u  ad=0.1p  as=0.17p pd=1.4u  ps=1.68u
XP2B    VDD  MID  Y    VDD  sg13_lv_pmos  w=0.5u  l=0.13u  ad=0.17p as=0.1p  pd=1.68u ps=1.4u
XN2A    Y    MID  VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ad=0.1p  as=0.17p pd=1.4u  ps=1.68u
XN2B    Y    MID  VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ad=0.1p  as=0.17p pd=1.4u  ps=1.68u m=2
XN2C    Y    MID  VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ad=0.1p  as=0.2p  pd=1.4u  ps=1.68u
CY      Y    VSS  1f
.ends test_buf
