* ------------------------------------------------------------------
* lef_row.cdl    small row cell for the LEF writer tests
* ------------------------------------------------------------------

.SUBCKT small Y A VSS VDD
*.PININFO Y:O A:I VSS:B VDD:B
MP1 Y A VDD VDD sg13_lv_pmos m=1 w=1.0u l=130.00n ng=1
MN1 Y A VSS VSS sg13_lv_nmos m=1 w=0.5u l=130.00n ng=1
.ENDS
