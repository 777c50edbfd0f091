* tp_dfrq_1 by hand: capture, hold and asynchronous reset at tt
.include header.spice
.include cell.spice

* CLK rises at 5 ns and every 10 ns after
X1      D CLK RESET_B Q VDD VSS  tp_dfrq_1
VDD     VDD  0  1.2
VSS     VSS  0  0
VCLK    CLK  0  PULSE(0 1.2 5n 50p 50p 4.95n 10n)
CQ      Q    0  5f

* D: high for the edge at 5 ns, low from 7 ns, high again from 20 ns,
* then a low pulse from 27 to 31 ns between two edges
VD      D    0  PWL(0 0 2n 0 2.05n 1.2 7n 1.2 7.05n 0 20n 0 20.05n 1.2 27n 1.2 27.05n 0 31n 0 31.05n 1.2)

* RESET_B: low to 1 ns, then low pulses with CLK low (41 to 43 ns) and high (47 to 49 ns)
VRB     RESET_B 0  PWL(0 0 1n 0 1.05n 1.2 41n 1.2 41.05n 0 43n 0 43.05n 1.2 47n 1.2 47.05n 0 49n 0 49.05n 1.2)

.tran 5p 60n
.control
set num_threads=1
run
meas tran reset_low       find v(q) at=4n
meas tran capture_high    find v(q) at=6n
meas tran hold_high       find v(q) at=14n
meas tran capture_low     find v(q) at=16n
meas tran again_high      find v(q) at=26n
meas tran pulse_held      find v(q) at=34n
meas tran clear_clk_low   find v(q) at=42n
meas tran released_low    find v(q) at=44n
meas tran recapture_high  find v(q) at=46n
meas tran clear_clk_high  find v(q) at=48.5n
meas tran released_held   find v(q) at=54n
meas tran last_high       find v(q) at=56.5n
meas tran clk_q_rise  trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
meas tran clk_q_fall  trig v(clk) val=0.6 rise=2 targ v(q) val=0.6 fall=1
meas tran reset_q     trig v(reset_b) val=0.6 fall=1 targ v(q) val=0.6 fall=2
.endc
.end
