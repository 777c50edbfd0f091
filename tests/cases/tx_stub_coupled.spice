* ------------------------------------------------------------------
* tx_stub_coupled.spice    pad stand-in with NW coupled to PAD
* ------------------------------------------------------------------

* Po1 and No1 are 10 ohm switches whose gates follow I at once. NW sits
* on VDD through 1 kohm and on PAD through 1 pF, so a falling PAD pulls
* it below VDD by an amount that a hand calculation gives. G6 is half
* of PAD.
.subckt sg13_lv_pmos d g s b w=1u l=1u
BON     s      d    I = V(s, d) / 10 / (1 + exp((0.6 - V(s, g)) / 0.002))
.ends sg13_lv_pmos

.subckt sg13_lv_nmos d g s b w=1u l=1u
BON     d      s    I = V(d, s) / 10 / (1 + exp((0.6 - V(g, s)) / 0.002))
.ends sg13_lv_nmos

.subckt tp_pad_tol25 PAD I EN ZN VDD VSS IOVDD IOVSS
BPG     pg     0    V = 1.2 / (1 + exp((V(I) - 0.6) / 0.005))
BPD     pd     0    V = 1.2 / (1 + exp((V(I) - 0.6) / 0.005))
X1      PAD    pg   VDD  nw   sg13_lv_pmos w=160u l=0.13u
RNO2    PAD    mid  10
X2      mid    pd   VSS  VSS  sg13_lv_nmos w=140u l=0.13u
RNW     nw     VDD  1k
CNW     nw     PAD  1p
BG6     g6     0    V = V(PAD) / 2
RZN     ZN     VSS  1k
.ends tp_pad_tol25
