ALPIQ Q sweep at the 2 kHz code
.param fcode=9 qcode=0
.include lib/fixture.spice

* Drive the channel
Vdd vdd 0 {vdd}
Vcm vcm_src 0 {vdd/2}
Iref vdd iref 50n
Vin in_src 0 dc {vdd/2} ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vout

* Sweep the Q code of this case
* The continuation script runs the deck once for each Q code and names the case by its code.
* A failed analysis leaves the earlier plot current, so every plot goes first.
* The -3 dB points of Q code 15 lie at 0.41 and 2.4 times f0, and f0 between 1.6 and 2.5 kHz.
destroy all
ac dec 200 300 15k
wrdata qsweep_code_{$case} vdb(vout)
.endc
.end
