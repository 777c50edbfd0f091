* ------------------------------------------------------------------
* tx_stub_switches.spice    pad stand-in with switches for transistors
* ------------------------------------------------------------------

* Po1 and No1 are 10 ohm switches, sharp but smooth, under the kit's device names, so the
* bench's ammeters find them. PD follows I at once, PG through 1 kohm
* and 1 pF, so Po1 stays on for 0.693 ns of every falling edge.
.subckt sg13_lv_pmos d g s b w=1u l=1u
BON     s      d    I = V(s, d) / 10 / (1 + exp((0.6 - V(s, g)) / 0.002))
.ends sg13_lv_pmos

.subckt sg13_lv_nmos d g s b w=1u l=1u
BON     d      s    I = V(d, s) / 10 / (1 + exp((0.6 - V(g, s)) / 0.002))
.ends sg13_lv_nmos

.subckt tp_pad_tol25 PAD I EN ZN VDD VSS IOVDD IOVSS
BPG     PGI    0    V = 1.2 / (1 + exp((V(I) - 0.6) / 0.005))
RPG     PGI    pg   1k
CPG     pg     0    1p
BPD     pd     0    V = 1.2 / (1 + exp((V(I) - 0.6) / 0.005))
X1      PAD    pg   VDD  nw   sg13_lv_pmos w=160u l=0.13u
RNO2    PAD    mid  10
X2      mid    pd   VSS  VSS  sg13_lv_nmos w=140u l=0.13u
RNW     nw     VDD  1k
RG6     g6     VSS  1k
RZN     ZN     VSS  1k
.ends tp_pad_tol25
