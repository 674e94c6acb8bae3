ALPIQ tuning range at the lowest and highest f0 codes
.param fcode=0 qcode=7
.include lib/fixture.spice

* Sources
Vdd vdd 0 {vdd}
Vcm vcm_src 0 {vdd/2}
Iref vdd iref 50n
Vin in_src 0 dc {vdd/2} ac 1

.control
set num_threads=1
save vout

* Lowest code
* A failed meas keeps its old value, so each starts at zero and is checked.
ac dec 300 30 3k
let fl_low = 0
let fh_low = 0
meas ac peak_low max vdb(vout)
let threshold = peak_low - 3.0103
meas ac fl_low when vdb(vout)=$&threshold rise=1
meas ac fh_low when vdb(vout)=$&threshold fall=1
if fl_low*fh_low <= 0
  echo "error: no -3 dB points at the lowest code"
  quit 1
end
let f0_low_hz = sqrt(fl_low*fh_low)
print f0_low_hz

* Highest code
alterparam fcode=63
reset
ac dec 300 1k 100k
let fl_high = 0
let fh_high = 0
meas ac peak_high max vdb(vout)
let threshold = peak_high - 3.0103
meas ac fl_high when vdb(vout)=$&threshold rise=1
meas ac fh_high when vdb(vout)=$&threshold fall=1
if fl_high*fh_high <= 0
  echo "error: no -3 dB points at the highest code"
  quit 1
end
let f0_high_hz = sqrt(fl_high*fh_high)
print f0_high_hz
.endc
.end
