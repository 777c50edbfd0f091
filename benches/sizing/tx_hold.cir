tp_pad_tol25 falling edge after a settled high
* ------------------------------------------------------------------
* tx_hold.cir    transmit mode, I high from the operating point, then
*                one falling edge into 30 pF
* ------------------------------------------------------------------

.include setup.inc
.include tp_pad_tol25.spice

.param fall  = 10n
.param edge  = 0.1n
.param tstop = 60n

* ==================================================================
* Pad and supplies
* ==================================================================

X1      PAD I EN ZN VDD VSS IOVDD IOVSS  tp_pad_tol25
VVDD    VDD    0  {vdd}
VVSS    VSS    0  0
VIOVDD  IOVDD  0  0
VIOVSS  IOVSS  0  0

* ==================================================================
* Stimulus and load
* ==================================================================

* the transient starts from the operating point with I high, which is
* the state after PAD has been held high for any length of time
VEN     EN     0  0
VI      I      0  PWL(0 {vdd} {fall} {vdd} {fall + edge} 0)
CPAD    PAD    0  30p

.tran 10p {tstop} 0 {tmax}

.control
set num_threads=1
set filetype=binary
run
write tx_hold.raw
.endc

.end
