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

* Write the response for the post script
* A failed analysis leaves the earlier plot current, so every plot goes first.
* The -3 dB points lie between 0.6 and 1.7 times f0, and f0 between 1.6 and 2.5 kHz.
set keepopinfo
destroy all
ac dec 200 300 15k
wrdata bp_response.txt vdb(vout)

* Measure the band-pass offset
* keepopinfo leaves the AC analysis's operating point as the plot before it.
setplot previous
let bp_offset_mv = (v(xdut.bp) - v(vcm))*1000
print bp_offset_mv
.endc
.end
