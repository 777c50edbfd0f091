* ------------------------------------------------------------------
* rx_dc_stub.spice    pad stand-ins with known DC figures
* ------------------------------------------------------------------

* NW and PG follow PAD at 98 % and 99 %, PAD leaks through 1 Gohm,
* a keeper feeds 3 uA out of PAD around 0.7 V, and ZN switches at 0.54 V.
.subckt tp_pad_tol25 PAD I EN ZN VDD VSS IOVDD IOVSS
RLEAK   PAD    VSS  1g
ENW     nw     0    PAD  0  0.98
EPG     pg     0    PAD  0  0.99
BKEEP   VDD    PAD  I = 3u * exp(-((V(PAD) - 0.7) / 0.05) ** 2)
BZN     ZN     0    V = 1.2 / (1 + exp((V(PAD) - 0.54) / 0.005))
.ends tp_pad_tol25

* the conventional pad's well diode, as a plain 1 kohm to VDD
.subckt tp_pad_conv PAD I EN ZN VDD VSS IOVDD IOVSS
RWELL   PAD    VDD  1k
BZN     ZN     0    V = 1.2 / (1 + exp((V(PAD) - 0.6) / 0.005))
.ends tp_pad_conv
