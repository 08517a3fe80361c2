coarseunit bench: on and off capacitance of one coarse_bank unit
* ------------------------------------------------------------------------
* coarse_unit.sp  on and off capacitance of the coarse bank's LSB unit
* ------------------------------------------------------------------------
* Models, temperature and the cell coarse_bank are supplied by the caller,
* with the parameter vdd.
*
* Capacitance at N comes from the AC current at 1 MHz with N at VDD/2.
* The LSB unit is isolated at codes 31 and 30, where every other unit is
* closed, so its neighbours' bottom plates are grounded in both states.
* The step C(31) - C(30) is Cs v, where Cs is the series capacitance from
* N to the LSB's bottom plate (MIM and wiring) and v is the plate's AC
* voltage at code 30. The plate is probed by its schematic name plate0.
* Cs gives the on capacitance, and the plate's admittance to AC ground
* j w Cs (1 - v) / v gives its capacitance cp and leakage conductance.

.options wnflag=1

* ------------------------------------------------------------------------
* Banks at four codes (ports N C[4] C[3] C[2] C[1] C[0] VSS)
* ------------------------------------------------------------------------
VHI   HI    0  {vdd}
VN31  N31   0  DC {vdd/2} AC 1
VN30  N30   0  DC {vdd/2} AC 1
VN1   N1    0  DC {vdd/2} AC 1
VN0   N0    0  DC {vdd/2} AC 1

XA31  N31  HI  HI  HI  HI  HI  0  coarse_bank
XA30  N30  HI  HI  HI  HI  0   0  coarse_bank
XA1   N1   0   0   0   0   HI  0  coarse_bank
XA0   N0   0   0   0   0   0   0  coarse_bank

.control
set num_threads=1
ac lin 1 1meg 1meg

* admittance into each N, and capacitance in fF
let w   = 2 * pi * 1e6
let y31 = -i(vn31)
let y30 = -i(vn30)
let y1  = -i(vn1)
let y0  = -i(vn0)
let c31_ff = imag(y31) / w * 1e15
let c30_ff = imag(y30) / w * 1e15
let c1_ff  = imag(y1) / w * 1e15
let c0_ff  = imag(y0) / w * 1e15

* per-unit figures from the codes alone
let step_ff      = (c31_ff - c0_ff) / 31
let lsb_step_ff  = c31_ff - c30_ff
let lsb_open_ff  = c1_ff - c0_ff
let off_naive_ff = c0_ff / 32

* the LSB unit, isolated through its plate voltage
let vp    = v(xa30.plate0)
let cs    = (y31 - y30) / (vp * j(w))
let yp    = j(w) * cs * (1 - vp) / vp
let on_ff = real(cs) * 1e15
let cp_ff = imag(yp) / w * 1e15
let gp_ns = real(yp) * 1e9
let off_ff = on_ff - lsb_step_ff
let plate_gain = real(vp)
echo "c0_ff = $&c0_ff"
echo "c31_ff = $&c31_ff"
echo "step_ff = $&step_ff"
echo "lsb_step_ff = $&lsb_step_ff"
echo "lsb_open_ff = $&lsb_open_ff"
echo "on_ff = $&on_ff"
echo "off_ff = $&off_ff"
echo "off_naive_ff = $&off_naive_ff"
echo "cp_ff = $&cp_ff"
echo "gp_ns = $&gp_ns"
echo "plate_gain = $&plate_gain"
quit
.endc

.end
