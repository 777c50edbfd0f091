tp_pad_tol25 and tp_pad_conv in receive mode, PAD swept up and back
* ------------------------------------------------------------------
* rx_dc.sp    receive mode, PAD swept 0 to 2.5 V and back
* ------------------------------------------------------------------

* ==================================================================
* Pads and supplies
* ==================================================================

X1      PADT   I    EN   ZN   VDD  VSS  IOVDD IOVSS  tp_pad_tol25
X2      PADC   I    EN   ZNC  VDD  VSS  IOVDD IOVSS  tp_pad_conv
VVDD    VDD    0    {vdd}
VVSS    VSS    0    0
VIOVDD  IOVDD  0    0
VIOVSS  IOVSS  0    0

* ==================================================================
* Stimulus
* ==================================================================

VEN     EN     0    {vdd}
VI      I      0    0
VPAD    PAD    0    0

* ammeters, positive into each pad
VTOL    PAD    PADT 0
VCONV   PAD    PADC 0

* The falling sweep starts from the operating point at the top, so it
* follows the branch that a pad coming down from 2.5 V would see.
.control
set filetype=binary
save v(pad) v(zn) v(znc) v(x1.nw) v(x1.pg) i(vtol) i(vconv)
dc VPAD 0 2.5 0.01
write rx_dc_up.raw
dc VPAD 2.5 0 -0.01
write rx_dc_down.raw
.endc

.end
