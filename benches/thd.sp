ALPIQ distortion for 30 mVpp at 2 kHz
.param fcode=9 qcode=7
.include lib/fixture.spice

* Start from a ramp, not an operating point, because no operating point converges at ss_cold.
.include lib/supply_ramp.spice
Vin in_src vcm_src sin(0 15m 2k)

.control
set num_threads=1
save vout

* Start up and settle for 4 ms, then record ten periods
tran 1u 9m 0 1u
linearize vout
wrdata thd_wave.txt vout
.endc
.end
