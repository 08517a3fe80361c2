MIM unit capacitance of mim_w1p6_l1p6 from its extracted netlist
* ------------------------------------------------------------------------
* mim_unit_cap.sp  capacitance of the 1.6 um MIM unit at 1 kHz
* ------------------------------------------------------------------------
* Run from the project's root once `signoff extract signoff/primitives.toml
* mim_w1p6_l1p6` has written build/extracted/mim_w1p6_l1p6.spice.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/extracted/mim_w1p6_l1p6.spice
.temp 27

* ------------------------------------------------------------------------
* Unit under test
* ------------------------------------------------------------------------
* VBOT holds BOT at ground and carries only the current that crosses from
* TOP to BOT, so its current gives the plate-to-plate capacitance. VTOP's
* current adds the top plate's wiring to the substrate.
VTOP  TOP  0    DC 0  AC 1
VBOT  BOT  0    DC 0
XDUT  TOP  BOT  mim_w1p6_l1p6

.control
set num_threads=1
set rndseed=1
ac lin 1 1k 1k
let omega = 2 * pi * real(frequency)
let c_top_bot_ff = real(imag(i(vbot)) / omega * 1e15)
let c_top_ff = real(-imag(i(vtop)) / omega * 1e15)
print c_top_bot_ff c_top_ff
.endc
.end
