* ------------------------------------------------------------------
* oxide_pair.cdl    schematic names of the two-device case
* ------------------------------------------------------------------

.SUBCKT pair A B G VDD VSS
MN1    A    G    VSS  VSS  sg13_lv_nmos m=1 w=10.0u l=130.00n ng=2
MP1    B    G    VDD  WELL sg13_lv_pmos m=1 w=5.0u  l=130.00n ng=1
.ENDS
