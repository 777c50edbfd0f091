* ------------------------------------------------------------------
* rx_stub_stuck.spice    pad stand-in whose ZN never rises
* ------------------------------------------------------------------

.subckt tp_pad_tol25 PAD I EN ZN VDD VSS IOVDD IOVSS
RPAD    I      PAD  100
RZN     ZN     VSS  1k
.ends tp_pad_tol25
