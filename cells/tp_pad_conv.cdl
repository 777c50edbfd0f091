* ------------------------------------------------------------------
* tp_pad_conv.cdl    conventional reference pad, schematic
* ------------------------------------------------------------------

.SUBCKT tp_pad_conv PAD I EN ZN VDD VSS IOVDD IOVSS
*.PININFO PAD:B I:I EN:I ZN:O VDD:B VSS:B IOVDD:B IOVSS:B

* ==================================================================
* Pre-driver
* ==================================================================

* enable inverter
MPEN   ENB  EN   VDD  VDD  sg13_lv_pmos m=1 w=1.0u  l=130.00n ng=1
MNEN   ENB  EN   VSS  VSS  sg13_lv_nmos m=1 w=0.5u  l=130.00n ng=1

* upper path, PU = NAND(I, ENB)
MPUA   PU1  I    VDD  VDD  sg13_lv_pmos m=1 w=1.5u  l=130.00n ng=1
MPUB   PU1  ENB  VDD  VDD  sg13_lv_pmos m=1 w=1.5u  l=130.00n ng=1
MNUA   PU1  I    NU1  VSS  sg13_lv_nmos m=1 w=2.0u  l=130.00n ng=1
MNUB   NU1  ENB  VSS  VSS  sg13_lv_nmos m=1 w=2.0u  l=130.00n ng=1
MPU2   PU2  PU1  VDD  VDD  sg13_lv_pmos m=1 w=5.0u  l=130.00n ng=1
MNU2   PU2  PU1  VSS  VSS  sg13_lv_nmos m=1 w=2.5u  l=130.00n ng=1
MPU3   PU   PU2  VDD  VDD  sg13_lv_pmos m=1 w=20.0u l=130.00n ng=4
MNU3   PU   PU2  VSS  VSS  sg13_lv_nmos m=1 w=10.0u l=130.00n ng=2

* lower path, PD = NOR(I, EN)
MPDA   PD1  I    PP1  VDD  sg13_lv_pmos m=1 w=3.0u  l=130.00n ng=1
MPDB   PP1  EN   VDD  VDD  sg13_lv_pmos m=1 w=3.0u  l=130.00n ng=1
MNDA   PD1  I    VSS  VSS  sg13_lv_nmos m=1 w=1.0u  l=130.00n ng=1
MNDB   PD1  EN   VSS  VSS  sg13_lv_nmos m=1 w=1.0u  l=130.00n ng=1
MPD2   PD2  PD1  VDD  VDD  sg13_lv_pmos m=1 w=5.0u  l=130.00n ng=1
MND2   PD2  PD1  VSS  VSS  sg13_lv_nmos m=1 w=2.5u  l=130.00n ng=1
MPD3   PD   PD2  VDD  VDD  sg13_lv_pmos m=1 w=20.0u l=130.00n ng=4
MND3   PD   PD2  VSS  VSS  sg13_lv_nmos m=1 w=10.0u l=130.00n ng=2

* ==================================================================
* Output stage
* ==================================================================

MPO1   PAD  PU   VDD  VDD  sg13_lv_pmos m=1 w=800.0u l=130.00n ng=64
MNO1   PAD  PD   VSS  VSS  sg13_lv_nmos m=1 w=400.0u l=130.00n ng=32

* ==================================================================
* Input stage
* ==================================================================

MPV1   RXB  PAD  VDD  VDD  sg13_lv_pmos m=1 w=1.0u  l=130.00n ng=1
MNV1   RXB  PAD  VSS  VSS  sg13_lv_nmos m=1 w=2.0u  l=130.00n ng=1

* ZN buffer
MPZ1   ZN1  RXB  VDD  VDD  sg13_lv_pmos m=1 w=8.0u  l=130.00n ng=2
MNZ1   ZN1  RXB  VSS  VSS  sg13_lv_nmos m=1 w=4.0u  l=130.00n ng=1
MPZ2   ZN   ZN1  VDD  VDD  sg13_lv_pmos m=1 w=110.0u l=130.00n ng=22
MNZ2   ZN   ZN1  VSS  VSS  sg13_lv_nmos m=1 w=60.0u l=130.00n ng=12

.ENDS
