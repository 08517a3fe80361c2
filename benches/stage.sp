stage delay bench for nand_stage and tg_stage
* ------------------------------------------------------------------------
* stage.sp  single-stage delays of the two ring stages
* ------------------------------------------------------------------------
* Models, temperature and the cells nand_stage and tg_stage are supplied
* by the caller, with the parameter vdd.

* ------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------
* The kit's models are binned by finger width, while ngspice bins by total
* width unless wnflag is set. Without it a multi-finger device falls into
* the wrong bin or fails the model check.
.options wnflag=1

* ------------------------------------------------------------------------
* Supply and stimulus
* ------------------------------------------------------------------------
VDD   VDD  0  {vdd}
VEN   EN   0  {vdd}
VIN   IN   0  PULSE(0 {vdd} 1n 200p 200p 4.8n 10n)

* ------------------------------------------------------------------------
* NAND under test
* ------------------------------------------------------------------------
* Every node of the chain carries the ring's 60 fF, so the stage under
* test sees the input slope and the load that it sees in the ring.
XNDRV  IN      NA_IN   VDD  0  tg_stage
XNDUT  NA_IN   EN      NA_OUT  VDD  0  nand_stage
XNLD   NA_OUT  NA_LD   VDD  0  tg_stage
CNA1   NA_IN   0  60f
CNA2   NA_OUT  0  60f
CNA3   NA_LD   0  60f

* ------------------------------------------------------------------------
* TG under test
* ------------------------------------------------------------------------
XTDRV  IN      EN      TG_IN   VDD  0  nand_stage
XTDUT  TG_IN   TG_OUT  VDD  0  tg_stage
XTLD   TG_OUT  EN      TG_LD   VDD  0  nand_stage
CTG1   TG_IN   0  60f
CTG2   TG_OUT  0  60f
CTG3   TG_LD   0  60f

* ------------------------------------------------------------------------
* Propagation delays at VDD/2, second period
* ------------------------------------------------------------------------
.csparam vmid = {vdd/2}

.control
set num_threads=1
tran 5p 21n 0 10p

* meas results go to /dev/null so that only the two figures are printed
meas tran nand_tplh trig v(na_in) val=$&vmid td=10n fall=1 targ v(na_out) val=$&vmid td=10n rise=1 > /dev/null
meas tran nand_tphl trig v(na_in) val=$&vmid td=10n rise=1 targ v(na_out) val=$&vmid td=10n fall=1 > /dev/null
meas tran tg_tplh   trig v(tg_in) val=$&vmid td=10n fall=1 targ v(tg_out) val=$&vmid td=10n rise=1 > /dev/null
meas tran tg_tphl   trig v(tg_in) val=$&vmid td=10n rise=1 targ v(tg_out) val=$&vmid td=10n fall=1 > /dev/null

let td_nand_ps = (nand_tplh + nand_tphl) / 2 * 1e12
let td_tg_ps   = (tg_tplh + tg_tphl) / 2 * 1e12
echo "td_nand_ps = $&td_nand_ps"
echo "td_tg_ps = $&td_tg_ps"
quit
.endc

.end
