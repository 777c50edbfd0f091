* ------------------------------------------------------------------
* rx_estimate_small.spice    three devices and capacitors around PAD
* ------------------------------------------------------------------

.subckt tp_pad_tol25 PAD I EN ZN VDD VSS IOVDD IOVSS
X0 mid VDD PAD VSS sg13_lv_nmos ad=0.95p pd=5.38u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X1 PAD pg VDD nw sg13_lv_pmos ad=0.95p pd=5.38u as=1.7p ps=10.68u
+ w=5u l=0.13u pre_layout=0
X2 rx rxb VDD VDD sg13_lv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=1u l=0.13u pre_layout=0
C0 PAD VSS 10f
C1 VDD PAD 2.5e-14
C2 VDD VSS 1p
.ends tp_pad_tol25
