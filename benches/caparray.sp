caparray bench: MSB and LSB capacitance of the sample array
* ------------------------------------------------------------------------
* caparray.sp  switched capacitance of the MSB and of the LSB
* ------------------------------------------------------------------------
* Models, temperature and the cell caparray_5b_1p6 are supplied by the
* caller, with the parameter vdd.
*
* A bit's capacitance is what it adds to the top node when its switches
* close, from the AC current at 1 MHz with the top node at VDD/2. For the
* row, every other bit is closed (codes 31, 30 and 15), so the bit's
* neighbours sit on grounded plates in both states. With the others open
* (codes 0, 1 and 16) a closing bit also grounds the floating plates next
* to it, which raises their series capacitance. That figure depends on the
* placement as much as on the bit, and is printed as open_ratio_error_pct.

.options wnflag=1

* ------------------------------------------------------------------------
* Arrays at six codes (ports TOP C[4] C[3] C[2] C[1] C[0] VSS)
* ------------------------------------------------------------------------
VHI   HI    0  {vdd}
VT31  T31   0  DC {vdd/2} AC 1
VT30  T30   0  DC {vdd/2} AC 1
VT15  T15   0  DC {vdd/2} AC 1
VT0   T0    0  DC {vdd/2} AC 1
VT1   T1    0  DC {vdd/2} AC 1
VT16  T16   0  DC {vdd/2} AC 1

XA31  T31  HI  HI  HI  HI  HI  0  caparray_5b_1p6
XA30  T30  HI  HI  HI  HI  0   0  caparray_5b_1p6
XA15  T15  0   HI  HI  HI  HI  0  caparray_5b_1p6
XA0   T0   0   0   0   0   0   0  caparray_5b_1p6
XA1   T1   0   0   0   0   HI  0  caparray_5b_1p6
XA16  T16  HI  0   0   0   0   0  caparray_5b_1p6

.control
set num_threads=1
ac lin 1 1meg 1meg

* current into each top node, as capacitance in fF
let w = 2 * pi * 1e6
let c31 = -imag(i(vt31)) / w * 1e15
let c30 = -imag(i(vt30)) / w * 1e15
let c15 = -imag(i(vt15)) / w * 1e15
let c0  = -imag(i(vt0))  / w * 1e15
let c1  = -imag(i(vt1))  / w * 1e15
let c16 = -imag(i(vt16)) / w * 1e15

let lsb_ff = c31 - c30
let msb_ff = c31 - c15
let msb_ratio_error_pct = (msb_ff / (16 * lsb_ff) - 1) * 100
let open_ratio_error_pct = ((c16 - c0) / (16 * (c1 - c0)) - 1) * 100
let off_ff = c0
echo "lsb_ff = $&lsb_ff"
echo "msb_ff = $&msb_ff"
echo "off_ff = $&off_ff"
echo "msb_ratio_error_pct = $&msb_ratio_error_pct"
echo "open_ratio_error_pct = $&open_ratio_error_pct"
quit
.endc

.end
