ALPIQ distortion for 30 mVpp at 2 kHz
.param fcode=9 qcode=7
.include lib/fixture.spice

* VCM through the largest source impedance of the VCM pin
.param vcm_ohms=1meg

* Drive the channel
Vdd vdd 0 {vdd}
Vcm vcm_src 0 {vdd/2}
Iref vdd iref 50n
Vin in_src vcm_src sin(0 15m 2k)

.control
set num_threads=1
set wr_singlescale
save vout vcm

* Settle for 1.5 ms, then record five periods
* The tone starts from the operating point, where the band-pass transient dies with a time
* constant of 2Q/w0 (160 us at Q = 1), so 1.5 ms leaves it far below the harmonics. A 2 us
* step moved THD by 0.1 % of itself against 1 us at tt and ss_cold.
tran 2u 4m 0 2u
linearize vout vcm
wrdata thd_wave.txt vout vcm
let vcm_source_ohms = @rcm[resistance]
print vcm_source_ohms
.endc
.end
