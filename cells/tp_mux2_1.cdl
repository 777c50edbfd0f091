* ------------------------------------------------------------------
* tp_mux2_1.cdl    two-input multiplexer, schematic
* ------------------------------------------------------------------

.SUBCKT tp_mux2_1 A0 A1 S X VDD VSS
*.PININFO A0:I A1:I S:I X:O VDD:B VSS:B

* select inverter
MPS    SN   S    VDD  VDD  sg13_lv_pmos m=1 w=0.64u l=130.00n ng=1
MNS    SN   S    VSS  VSS  sg13_lv_nmos m=1 w=0.42u l=130.00n ng=1

* Y = !(A0.SN + A1.S)
MPA0   P1   A0   VDD  VDD  sg13_lv_pmos m=1 w=0.84u l=130.00n ng=1
MPSN   P1   SN   VDD  VDD  sg13_lv_pmos m=1 w=0.84u l=130.00n ng=1
MPA1   Y    A1   P1   VDD  sg13_lv_pmos m=1 w=0.84u l=130.00n ng=1
MPSS   Y    S    P1   VDD  sg13_lv_pmos m=1 w=0.84u l=130.00n ng=1
MNA0   Y    A0   N1   VSS  sg13_lv_nmos m=1 w=0.64u l=130.00n ng=1
MNSN   N1   SN   VSS  VSS  sg13_lv_nmos m=1 w=0.64u l=130.00n ng=1
MNA1   Y    A1   N2   VSS  sg13_lv_nmos m=1 w=0.64u l=130.00n ng=1
MNSS   N2   S    VSS  VSS  sg13_lv_nmos m=1 w=0.64u l=130.00n ng=1

* output inverter
MPX    X    Y    VDD  VDD  sg13_lv_pmos m=1 w=1.08u l=130.00n ng=1
MNX    X    Y    VSS  VSS  sg13_lv_nmos m=1 w=0.72u l=130.00n ng=1

.ENDS
