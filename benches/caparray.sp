caparray bench: MSB and LSB capacitance of the sample array
* ------------------------------------------------------------------------
* caparray.sp  switched capacitance of the MSB and of the LSB
* ------------------------------------------------------------------------
* Models, temperature and the cell caparray_5b_1p6 are supplied by the
* caller, with the parameter vdd.
*
* Three copies of the array are held at codes 0, 1 and 16. A bit's
* capacitance is what it adds to the top node when its switches close,
* taken from the AC current at 1 MHz with the top node at VDD/2. The off
* units' floating bottom plates are in every copy, so they cancel.

.options wnflag=1

* ------------------------------------------------------------------------
* Arrays at codes 0, 1 and 16
* ------------------------------------------------------------------------
VHI   HI    0  {vdd}
VT0   T0    0  DC {vdd/2} AC 1
VT1   T1    0  DC {vdd/2} AC 1
VT16  T16   0  DC {vdd/2} AC 1

XA0   T0   0   0   0   0   0   0  caparray_5b_1p6
XA1   T1   0   0   0   0   HI  0  caparray_5b_1p6
XA16  T16  HI  0   0   0   0   0  caparray_5b_1p6

.control
set num_threads=1
ac lin 1 1meg 1meg

* current into each top node, as capacitance in fF
let w = 2 * pi * 1e6
let c_code0  = -imag(i(vt0))  / w * 1e15
let c_code1  = -imag(i(vt1))  / w * 1e15
let c_code16 = -imag(i(vt16)) / w * 1e15
let lsb_ff = c_code1[0] - c_code0[0]
let msb_ff = c_code16[0] - c_code0[0]
let msb_ratio_error_pct = (msb_ff / (16 * lsb_ff) - 1) * 100
let off_ff = c_code0[0]
echo "lsb_ff = $&lsb_ff"
echo "msb_ff = $&msb_ff"
echo "off_ff = $&off_ff"
echo "msb_ratio_error_pct = $&msb_ratio_error_pct"
quit
.endc

.end
