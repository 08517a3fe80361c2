finebank bench: capacitance of the fine bank at F=0 and F=31
* ------------------------------------------------------------------------
* finebank.sp  large-signal capacitance of fine_bank at both end codes
* ------------------------------------------------------------------------
* Models, temperature and the cell fine_bank are supplied by the caller,
* with the parameter vdd.
*
* Each copy's node is ramped from VSS to VDD, as the ring swings it, and
* the charge drawn over the ramp is divided by VDD. The wells are settled
* by their inverters for 2 ns before the ramp starts.

.options wnflag=1

* ------------------------------------------------------------------------
* Supplies and codes
* ------------------------------------------------------------------------
VDD   VDD  0  {vdd}
VN0   N0   0  PWL(0 0 2n 0 3n {vdd})
VN31  N31  0  PWL(0 0 2n 0 3n {vdd})

XF0   N0   0    0    0    0    0    VDD  0  fine_bank
XF31  N31  VDD  VDD  VDD  VDD  VDD  VDD  0  fine_bank

.csparam vfull = {vdd}

.control
set num_threads=1
tran 2p 3.2n 0 5p

meas tran q_code0  integ i(vn0)  from=2n to=3.2n > /dev/null
meas tran q_code31 integ i(vn31) from=2n to=3.2n > /dev/null
let c_f0_ff  = -q_code0  / vfull * 1e15
let c_f31_ff = -q_code31 / vfull * 1e15
let increase_pct = (c_f31_ff / c_f0_ff - 1) * 100
echo "c_f0_ff = $&c_f0_ff"
echo "c_f31_ff = $&c_f31_ff"
echo "increase_pct = $&increase_pct"
quit
.endc

.end
