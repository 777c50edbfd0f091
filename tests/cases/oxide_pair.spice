* ------------------------------------------------------------------
* oxide_pair.spice    two devices and a capacitor, as Magic writes them
* ------------------------------------------------------------------

.subckt pair A B G VDD VSS
X0 A G VSS VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u
+ pre_layout=0
X1 VSS G A VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X2 B G VDD well sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
C0 A VSS 1.2f
.ends

.subckt other A
X0 A A A A sg13_hv_nmos w=1u l=0.45u
.ends
