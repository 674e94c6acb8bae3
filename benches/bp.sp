ALPIQ band-pass response at the 2 kHz code
.param fcode=9 qcode=7
.include lib/fixture.spice

* Sources
Vdd vdd 0 {vdd}
Vcm vcm_src 0 {vdd/2}
Iref vdd iref 50n
Vin in_src 0 dc {vdd/2} ac 1

.control
set num_threads=1
save vout vcm xdut.bp

* Offset of the band-pass node
op
let bp_offset_mv = (v(xdut.bp) - v(vcm))*1000
print bp_offset_mv

* Peak from the two -3 dB points
* A failed meas keeps its old value, so each starts at zero and is checked.
ac dec 500 200 20k
let f_low = 0
let f_high = 0
meas ac peak_gain_db max vdb(vout)
let threshold = peak_gain_db - 3.0103
meas ac f_low when vdb(vout)=$&threshold rise=1
meas ac f_high when vdb(vout)=$&threshold fall=1
if f_low*f_high <= 0
  echo "error: no -3 dB points around the peak"
  quit 1
end
let f0_hz = sqrt(f_low*f_high)
let q = f0_hz/(f_high - f_low)
print f0_hz peak_gain_db q
.endc
.end
