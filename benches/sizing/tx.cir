tp_pad_tol25 transmit sizing bench
* ------------------------------------------------------------------
* tx.cir    transmit mode, square wave on I, 30 pF on PAD
* ------------------------------------------------------------------

.include setup.inc
.include tp_pad_tol25.spice

.param delay = 10n
.param edge  = 0.1n
.param tstop = {delay + cycles*period}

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

VEN     EN     0  0
VI      I      0  PULSE(0 {vdd} {delay} {edge} {edge} {period/2 - edge} {period})
CPAD    PAD    0  30p

.tran 10p {tstop} 0 {tmax}

.control
set num_threads=1
set filetype=binary
run
write tx.raw
.endc

.end
