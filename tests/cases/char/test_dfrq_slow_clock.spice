* ------------------------------------------------------------------
* test_dfrq_slow_clock.spice    stand-in flip-flop whose clock never switches
* ------------------------------------------------------------------

* The clock reaches its first inverter through 1 Mohm into 1 pF, a
* microsecond, so within a run the inner clock never crosses VDD/2.
.SUBCKT test_dfrq D CLK RESET_B Q VDD VSS
RSLOW   CLK  CKI  1meg
CSLOW   CKI  VSS  1p

* ==================================================================
* Clock
* ==================================================================

XMPC1   CN   CKI  VDD  VDD  sg13_lv_pmos w=0.64u l=130.00n ng=1
XMNC1   CN   CKI  VSS  VSS  sg13_lv_nmos w=0.42u l=130.00n ng=1
XMPC2   CP   CN   VDD  VDD  sg13_lv_pmos w=0.64u l=130.00n ng=1
XMNC2   CP   CN   VSS  VSS  sg13_lv_nmos w=0.42u l=130.00n ng=1

* ==================================================================
* Master, transparent while CLK is low
* ==================================================================

XMPT1   M    CP   D    VDD  sg13_lv_pmos w=0.42u l=130.00n ng=1
XMNT1   M    CN   D    VSS  sg13_lv_nmos w=0.42u l=130.00n ng=1

* MB = NAND(M, RESET_B), so reset stores a low
XMPM1   MB   M    VDD  VDD  sg13_lv_pmos w=0.64u l=130.00n ng=1
XMPM2   MB   RESET_B VDD VDD sg13_lv_pmos w=0.64u l=130.00n ng=1
XMNM1   MB   M    NM1  VSS  sg13_lv_nmos w=0.64u l=130.00n ng=1
XMNM2   NM1  RESET_B VSS VSS sg13_lv_nmos w=0.64u l=130.00n ng=1

* keeper, M = !MB while CLK is high
XMPK1   PK1  MB   VDD  VDD  sg13_lv_pmos w=0.42u l=130.00n ng=1
XMPK2   M    CN   PK1  VDD  sg13_lv_pmos w=0.42u l=130.00n ng=1
XMNK2   M    CP   NK1  VSS  sg13_lv_nmos w=0.42u l=130.00n ng=1
XMNK1   NK1  MB   VSS  VSS  sg13_lv_nmos w=0.42u l=130.00n ng=1

* ==================================================================
* Slave, transparent while CLK is high
* ==================================================================

XMPT2   S    CN   MB   VDD  sg13_lv_pmos w=0.42u l=130.00n ng=1
XMNT2   S    CP   MB   VSS  sg13_lv_nmos w=0.42u l=130.00n ng=1

XMPS1   SB   S    VDD  VDD  sg13_lv_pmos w=0.64u l=130.00n ng=1
XMNS1   SB   S    VSS  VSS  sg13_lv_nmos w=0.42u l=130.00n ng=1

* keeper, S = NAND(SB, RESET_B) while CLK is low, so reset holds S high
XMPL1   PL1  SB   VDD  VDD  sg13_lv_pmos w=0.42u l=130.00n ng=1
XMPL2   PL1  RESET_B VDD VDD sg13_lv_pmos w=0.42u l=130.00n ng=1
XMPL3   S    CP   PL1  VDD  sg13_lv_pmos w=0.42u l=130.00n ng=1
XMNL3   S    CN   NL2  VSS  sg13_lv_nmos w=0.42u l=130.00n ng=1
XMNL1   NL2  SB   NL1  VSS  sg13_lv_nmos w=0.42u l=130.00n ng=1
XMNL2   NL1  RESET_B VSS VSS sg13_lv_nmos w=0.42u l=130.00n ng=1

* ==================================================================
* Output
* ==================================================================

XMPQ    Q    S    VDD  VDD  sg13_lv_pmos w=1.08u l=130.00n ng=1
XMNQ    Q    S    VSS  VSS  sg13_lv_nmos w=0.72u l=130.00n ng=1

.ENDS
