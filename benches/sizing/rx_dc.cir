tp_pad_tol25 receive DC sizing bench
* ------------------------------------------------------------------
* rx_dc.cir    receive mode, PAD swept up and back
* ------------------------------------------------------------------

.include setup.inc
.include tp_pad_tol25.spice

* ==================================================================
* Pad and supplies
* ==================================================================

X1      PAD I EN ZN VDD VSS IOVDD IOVSS  tp_pad_tol25
VVDD    VDD    0  {vdd}
VVSS    VSS    0  0
VIOVDD  IOVDD  0  0
VIOVSS  IOVSS  0  0

* ==================================================================
* Stimulus
* ==================================================================

VEN     EN     0  {vdd}
VI      I      0  0
VPAD    PAD    0  0

* The falling sweep starts from the operating point at the top, so it
* follows the branch that a pad coming down from 2.5 V would see.
.control
set num_threads=1
set filetype=binary
dc VPAD 0 2.5 0.01
write rx_dc_up.raw
dc VPAD 2.5 0 -0.01
write rx_dc_down.raw
.endc

.end
