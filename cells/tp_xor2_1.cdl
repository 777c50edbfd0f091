* ------------------------------------------------------------------
* tp_xor2_1.cdl    two-input XOR, schematic
* ------------------------------------------------------------------

.SUBCKT tp_xor2_1 A B X VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B

* NOR of the inputs
MPN1   P1   A    VDD  VDD  sg13_lv_pmos m=1 w=0.80u l=130.00n ng=1
MPN2   NR   B    P1   VDD  sg13_lv_pmos m=1 w=0.80u l=130.00n ng=1
MNN1   NR   A    VSS  VSS  sg13_lv_nmos m=1 w=0.42u l=130.00n ng=1
MNN2   NR   B    VSS  VSS  sg13_lv_nmos m=1 w=0.42u l=130.00n ng=1

* X = !(A.B + NR)
MPX1   P2   A    VDD  VDD  sg13_lv_pmos m=1 w=1.08u l=130.00n ng=1
MPX2   P2   B    VDD  VDD  sg13_lv_pmos m=1 w=1.08u l=130.00n ng=1
MPX3   X    NR   P2   VDD  sg13_lv_pmos m=1 w=1.08u l=130.00n ng=1
MNX1   X    A    N1   VSS  sg13_lv_nmos m=1 w=0.84u l=130.00n ng=1
MNX2   N1   B    VSS  VSS  sg13_lv_nmos m=1 w=0.84u l=130.00n ng=1
MNX3   X    NR   VSS  VSS  sg13_lv_nmos m=1 w=0.60u l=130.00n ng=1

.ENDS
