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
destroy all
ac dec 200 100 40k
wrdata qsweep_code_{$case} vdb(vout)
.endc
.end
