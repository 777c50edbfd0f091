* ------------------------------------------------------------------
* tp_pad_tol25.cdl    2.5 V tolerant bidirectional pad, schematic
* ------------------------------------------------------------------

.SUBCKT tp_pad_tol25 PAD I EN ZN VDD VSS IOVDD IOVSS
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

MPO1   PAD  PG   VDD  NW   sg13_lv_pmos m=1 w=160.0u l=130.00n ng=32
MNO2   PAD  VDD  MID  VSS  sg13_lv_nmos m=1 w=140.0u l=130.00n ng=28
MNO1   MID  PD   VSS  VSS  sg13_lv_nmos m=1 w=140.0u l=130.00n ng=28
MPM1   MID  RXB  VDD  VDD  sg13_lv_pmos m=1 w=0.3u  l=4.0u    ng=1

* ==================================================================
* Floating N-well
* ==================================================================

MPO6   NW   G6   VDD  NW   sg13_lv_pmos m=1 w=60.0u l=130.00n ng=12
MPO7   NW   VDD  PAD  NW   sg13_lv_pmos m=1 w=4.0u  l=130.00n ng=1
MPO8   G6   VDD  PAD  NW   sg13_lv_pmos m=1 w=8.0u  l=130.00n ng=2
MNO8   G6   PU   PAD  VSS  sg13_lv_nmos m=1 w=0.3u  l=130.00n ng=1

* G6 held low while transmitting, G6S on MID in receive mode
MNO9   G6   VDD  G6S  VSS  sg13_lv_nmos m=1 w=1.0u  l=130.00n ng=1
MNO10  G6S  ENB  VSS  VSS  sg13_lv_nmos m=1 w=1.0u  l=130.00n ng=1
MPS2   G6S  ENB  MID  VDD  sg13_lv_pmos m=1 w=2.0u  l=130.00n ng=1

* ==================================================================
* Gate tracking
* ==================================================================

MPO2   PG   VDD  PAD  NW   sg13_lv_pmos m=1 w=4.0u  l=130.00n ng=1
MPO3   PG   G3   VDD  NW   sg13_lv_pmos m=1 w=8.0u  l=130.00n ng=2
MPO4   G3   VDD  PAD  NW   sg13_lv_pmos m=1 w=1.0u  l=130.00n ng=1
MPO5   G3   PG   VDD  NW   sg13_lv_pmos m=1 w=2.0u  l=130.00n ng=1
MNO4   G3   VDD  PAD  VSS  sg13_lv_nmos m=1 w=1.0u  l=130.00n ng=1
MNO3   PG   VDD  PU   VSS  sg13_lv_nmos m=1 w=20.0u l=130.00n ng=4

* clear of G3 on entry to receive mode
MPD1   PUD  PU2  VDD  VDD  sg13_lv_pmos m=1 w=0.3u  l=2.0u    ng=1
MND1   PUD  PU2  VSS  VSS  sg13_lv_nmos m=1 w=0.3u  l=0.5u    ng=1
MPC1   CL1  ENB  VDD  VDD  sg13_lv_pmos m=1 w=2.0u  l=130.00n ng=1
MPC2   CLR  PUD  CL1  VDD  sg13_lv_pmos m=1 w=2.0u  l=130.00n ng=1
MNC1   CLR  ENB  VSS  VSS  sg13_lv_nmos m=1 w=1.0u  l=130.00n ng=1
MNC2   CLR  PUD  VSS  VSS  sg13_lv_nmos m=1 w=2.0u  l=1.0u    ng=1
MNO5   G3   VDD  G3S  VSS  sg13_lv_nmos m=1 w=8.0u  l=130.00n ng=2
MNO6   G3S  CLR  VSS  VSS  sg13_lv_nmos m=1 w=1.0u  l=130.00n ng=1

* G3S follows MID outside the clear pulse, so No5 carries no more than No2
MPS1   G3S  CLR  MID  VDD  sg13_lv_pmos m=1 w=2.0u  l=130.00n ng=1

* ==================================================================
* Input stage
* ==================================================================

MNI1   RX   VDD  PAD  VSS  sg13_lv_nmos m=1 w=16.0u l=130.00n ng=4
MPI1   RX   RXB  VDD  VDD  sg13_lv_pmos m=1 w=0.3u  l=8.0u    ng=1
MPV1   RXB  RX   VDD  VDD  sg13_lv_pmos m=1 w=1.0u  l=130.00n ng=1
MNV1   RXB  RX   VSS  VSS  sg13_lv_nmos m=1 w=2.0u  l=130.00n ng=1

* ZN buffer
MPZ1   ZN1  RXB  VDD  VDD  sg13_lv_pmos m=1 w=8.0u  l=130.00n ng=2
MNZ1   ZN1  RXB  VSS  VSS  sg13_lv_nmos m=1 w=6.0u  l=130.00n ng=2
MPZ2   ZN   ZN1  VDD  VDD  sg13_lv_pmos m=1 w=154.0u l=130.00n ng=22
MNZ2   ZN   ZN1  VSS  VSS  sg13_lv_nmos m=1 w=60.0u l=130.00n ng=12

.ENDS
