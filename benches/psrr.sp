ALPIQ supply rejection at 100 Hz
.param fcode=9 qcode=7
.include lib/fixture.spice

* Drive the channel
Vdd vdd 0 dc {vdd} ac 0
Vcm vcm_src 0 {vdd/2}
Iref vdd iref 50n
Vin in_src 0 dc {vdd/2} ac 1

.control
set num_threads=1
save vout

* Keep the pass-band gain in the constants plot, which later analyses leave alone
setplot const
let passband_gain = 0

* Measure the pass-band gain
* A failed meas keeps its old value, so each starts out of range and is checked.
ac dec 200 200 20k
let passband_db = 1000
meas ac passband_db max vdb(vout)
if passband_db gt 100
  echo "error: no pass-band gain"
  quit 1
end
let const.passband_gain = passband_db

* Measure the gain from the supply at 100 Hz
alter Vin acmag = 0
alter Vdd acmag = 1
ac dec 20 50 200
let supply_db = 1000
meas ac supply_db find vdb(vout) at=100
if supply_db gt 100
  echo "error: no gain from the supply at 100 Hz"
  quit 1
end
let psrr_db = const.passband_gain - supply_db
print psrr_db
.endc
.end
