ALPIQ tuning range at the lowest and highest f0 codes
.param fcode=0 qcode=7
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

* Sweep the code of this case
* The continuation script runs the deck once for each end of the code range and names the case.
* A failed analysis leaves the earlier plot current, so every plot goes first.
destroy all
ac dec 300 30 100k
wrdata tune_{$case}.txt vdb(vout)
.endc
.end
