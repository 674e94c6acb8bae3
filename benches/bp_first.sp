ALPIQ band-pass response as the first analysis after loading
.param fcode=9 qcode=7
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

* Write the response for the post script
* A failed analysis leaves the earlier plot current, so every plot goes first.
destroy all
ac dec 500 200 20k
wrdata bp_response.txt vdb(vout)
.endc
.end
