ALPIQ distortion for 30 mVpp at 2 kHz
.param fcode=9 qcode=7
.include lib/fixture.spice

* Sources
Vdd vdd 0 {vdd}
Vcm vcm_src 0 {vdd/2}
Iref vdd iref 50n
Vin in_src 0 dc {vdd/2} sin({vdd/2} 15m 2k)

.control
set num_threads=1
save vout

* Settle for 4 ms, then record ten periods
tran 1u 9m 0 1u
linearize vout
wrdata thd_wave.txt vout
.endc
.end
