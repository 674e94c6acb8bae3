ALPIQ band-pass response at the 2 kHz code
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
save vout vcm xdut.bp

* Measure the band-pass offset
op
let bp_offset_mv = (v(xdut.bp) - v(vcm))*1000
print bp_offset_mv

* Write the response for the post script
* A failed analysis leaves the earlier plot current, so every plot goes first.
destroy all
ac dec 500 200 20k
wrdata bp_response.txt vdb(vout)
.endc
.end
