ALPIQ distortion for 30 mVpp at 2 kHz
.param fcode=9 qcode=7
.include lib/fixture.spice

* Supply, common mode and reference ramp up together
* The bench starts from a ramp, not an operating point, because no operating point
* converges at ss_cold.
Vdd vdd 0 pwl(0 0 200u {vdd})
Vcm vcm_src 0 pwl(0 0 200u {vdd/2})
Iref vdd iref pwl(0 0 200u 50n)
Vin in_src vcm_src sin(0 15m 2k)

* Tighten the tolerance, because at ss_cold the start-up collapses the time step at the default.
.options reltol=1e-4

.control
set num_threads=1
save vout

* Start up and settle for 4 ms, then record ten periods
tran 1u 9m 0 1u
linearize vout
wrdata thd_wave.txt vout
.endc
.end
