* ------------------------------------------------------------------
* rx_stub_inverter.spice    pad stand-in with an ideal receiver
* ------------------------------------------------------------------

* I drives PAD through 100 ohm while EN is low; ZN is an ideal
* inverter with its threshold at 0.6 V, behind 100 ohm.
.subckt tp_pad_tol25 PAD I EN ZN VDD VSS IOVDD IOVSS
BENB    ENB    0    V = 1.2 - V(EN)
S1      I      PAD  ENB  0  SDRIVE
BZN     ZNI    0    V = 1.2 / (1 + exp((V(PAD) - 0.6) / 0.005))
RZN     ZNI    ZN   100
.model SDRIVE SW(VT=0.6 VH=0 RON=100 ROFF=1e12)
.ends tp_pad_tol25
