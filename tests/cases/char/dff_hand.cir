* dff_hand.cir    test_dfrq by hand: setup, removal and pulse sweeps, clock energy, leakage

* Edges of 0.05 ns between 20 % and 80 % take 83.3 ps from rail to rail
* and cross 0.6 V halfway. CLK rises at 3 ns and falls width later, D
* rises ts before it and RESET_B at trel. Q carries 5 fF.
.include header.spice
.include cell.spice

.param ramp=83.333p tc=3n ts=1.5n trel=1n width=2n

XDUT    D  CLK  RESET_B  Q  VDD  VSS  test_dfrq
VSUPPLY VDD  0  1.2
VGROUND VSS  0  0
VD      D    0  PWL(0 0 {tc-ts-ramp/2} 0 {tc-ts+ramp/2} 1.2)
VCLK    CLK  0  PWL(0 0 {tc-ramp/2} 0 {tc+ramp/2} 1.2 {tc+width-ramp/2} 1.2 {tc+width+ramp/2} 0)
VRESET  RESET_B 0 PWL(0 0 {trel-ramp/2} 0 {trel+ramp/2} 1.2)
CLOAD   Q    0  5f

* a second cell stores a high at 1 ns, so that its pulse at 3 ns must store a low
XDUT2   D2 CLK2 RESET2  Q2 VDD2 VSS  test_dfrq
VSUPPLY2 VDD2 0 1.2
VD2     D2   0  PWL(0 1.2 {1.6n-ramp/2} 1.2 {1.6n+ramp/2} 0)
VCLK2   CLK2 0  PWL(0 0 {1n-ramp/2} 0 {1n+ramp/2} 1.2 {1.3n-ramp/2} 1.2 {1.3n+ramp/2} 0
+               {tc-ramp/2} 0 {tc+ramp/2} 1.2 {tc+width-ramp/2} 1.2 {tc+width+ramp/2} 0)
VRESET2 RESET2 0 PWL(0 0 {0.5n-ramp/2} 0 {0.5n+ramp/2} 1.2)
CLOAD2  Q2   0  5f

.option klu reltol=1e-4

.control
set num_threads=1

* leakage with every input low, where the clear fixes the state
op
let leak = -1.2 * i(vsupply)
echo "leak_reset = $&leak"

* reference delay and the energy of the edge that stores a high
tran 5p 6n 0 5p
meas tran delay trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
meas tran charge integ i(vsupply) from=2.9583n to=4.7583n
meas tran rest avg i(vsupply) from=3.7583n to=4.7583n
echo "reference = $&delay"
echo "charge = $&charge"
echo "rest = $&rest"

* setup: D arrives ts before CLK
foreach value 60e-12 40e-12 24e-12 16e-12 12e-12 11e-12 10e-12 9e-12 8e-12 7e-12 6e-12 4e-12
  alterparam ts = $value
  reset
  tran 5p 4n 0 5p
  meas tran delay trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
  echo "setup $value $&delay"
end

* CLK high for width: the first cell stores a high, the second a low
set filetype=binary
foreach value 400e-12 160e-12 146e-12 142e-12 140e-12 138e-12 136e-12 134e-12 132e-12 130e-12 126e-12 110e-12
  alterparam width = $value
  reset
  tran 5p 4n 0 5p
  write pulse_{$value}.raw v(clk) v(q) v(clk2) v(q2)
  echo "pulse $value"
end
alterparam width = 2n

* removal: RESET_B released at trel, after CLK, with D high long before
alterparam ts = 2n
foreach value 3010e-12 3030e-12 3038e-12 3040e-12 3041e-12 3042e-12 3043e-12 3044e-12 3045e-12 3046e-12 3050e-12 3070e-12
  alterparam trel = $value
  reset
  tran 5p 4n 0 5p
  meas tran peak max v(q) from=2.9n to=4n
  echo "removal $value $&peak"
end
.endc
.end
