* ------------------------------------------------------------------
* tp_dfrq_1.cdl    D flip-flop, rising edge, reset low, schematic
* ------------------------------------------------------------------

.SUBCKT tp_dfrq_1 D CLK RESET_B Q VDD VSS
*.PININFO D:I CLK:I RESET_B:I Q:O VDD:B VSS:B

* ==================================================================
* Clock
* ==================================================================

MPC1   CN   CLK  VDD  VDD  sg13_lv_pmos m=1 w=0.64u l=130.00n ng=1
MNC1   CN   CLK  VSS  VSS  sg13_lv_nmos m=1 w=0.42u l=130.00n ng=1
MPC2   CP   CN   VDD  VDD  sg13_lv_pmos m=1 w=0.64u l=130.00n ng=1
MNC2   CP   CN   VSS  VSS  sg13_lv_nmos m=1 w=0.42u l=130.00n ng=1

* ==================================================================
* Master, transparent while CLK is low
* ==================================================================

MPT1   M    CP   D    VDD  sg13_lv_pmos m=1 w=0.42u l=130.00n ng=1
MNT1   M    CN   D    VSS  sg13_lv_nmos m=1 w=0.42u l=130.00n ng=1

* MB = NAND(M, RESET_B), so reset stores a low
MPM1   MB   M    VDD  VDD  sg13_lv_pmos m=1 w=0.64u l=130.00n ng=1
MPM2   MB   RESET_B VDD VDD sg13_lv_pmos m=1 w=0.64u l=130.00n ng=1
MNM1   MB   M    NM1  VSS  sg13_lv_nmos m=1 w=0.64u l=130.00n ng=1
MNM2   NM1  RESET_B VSS VSS sg13_lv_nmos m=1 w=0.64u l=130.00n ng=1

* keeper, M = !MB while CLK is high
MPK1   PK1  MB   VDD  VDD  sg13_lv_pmos m=1 w=0.42u l=130.00n ng=1
MPK2   M    CN   PK1  VDD  sg13_lv_pmos m=1 w=0.42u l=130.00n ng=1
MNK2   M    CP   NK1  VSS  sg13_lv_nmos m=1 w=0.42u l=130.00n ng=1
MNK1   NK1  MB   VSS  VSS  sg13_lv_nmos m=1 w=0.42u l=130.00n ng=1

* ==================================================================
* Slave, transparent while CLK is high
* ==================================================================

MPT2   S    CN   MB   VDD  sg13_lv_pmos m=1 w=0.42u l=130.00n ng=1
MNT2   S    CP   MB   VSS  sg13_lv_nmos m=1 w=0.42u l=130.00n ng=1

MPS1   SB   S    VDD  VDD  sg13_lv_pmos m=1 w=0.64u l=130.00n ng=1
MNS1   SB   S    VSS  VSS  sg13_lv_nmos m=1 w=0.42u l=130.00n ng=1

* keeper, S = NAND(SB, RESET_B) while CLK is low, so reset holds S high
MPL1   PL1  SB   VDD  VDD  sg13_lv_pmos m=1 w=0.42u l=130.00n ng=1
MPL2   PL1  RESET_B VDD VDD sg13_lv_pmos m=1 w=0.42u l=130.00n ng=1
MPL3   S    CP   PL1  VDD  sg13_lv_pmos m=1 w=0.42u l=130.00n ng=1
MNL3   S    CN   NL2  VSS  sg13_lv_nmos m=1 w=0.42u l=130.00n ng=1
MNL1   NL2  SB   NL1  VSS  sg13_lv_nmos m=1 w=0.42u l=130.00n ng=1
MNL2   NL1  RESET_B VSS VSS sg13_lv_nmos m=1 w=0.42u l=130.00n ng=1

* ==================================================================
* Output
* ==================================================================

MPQ    Q    S    VDD  VDD  sg13_lv_pmos m=1 w=1.08u l=130.00n ng=1
MNQ    Q    S    VSS  VSS  sg13_lv_nmos m=1 w=0.72u l=130.00n ng=1

.ENDS
