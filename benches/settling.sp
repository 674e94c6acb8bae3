ALPIQ settling from a supply ramp at Q codes 7 and 0, input at common mode
.param fcode=9 qcode=7
.include lib/fixture.spice

.include lib/supply_ramp.spice
Vin in_src vcm_src dc 0

.control
set num_threads=1
set wr_singlescale
save vout

* Start up at Q code 7
tran 1u 6m 0 1u
linearize vout
wrdata settling_q7.txt vout

* Start up again at Q code 0
* Q = 8 gives a time constant of 2Q/w0, about 1.3 ms at 2 kHz, so this run is longer.
alterparam qcode=0
reset
tran 1u 24m 0 1u
linearize vout
wrdata settling_q0.txt vout
.endc
.end
