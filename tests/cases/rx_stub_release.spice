* ------------------------------------------------------------------
* rx_stub_release.spice    pad stand-in whose ZN follows EN
* ------------------------------------------------------------------

.subckt tp_pad_tol25 PAD I EN ZN VDD VSS IOVDD IOVSS
RPAD    I      PAD  100
RZN     EN     ZN   1k
.ends tp_pad_tol25
