ALPIQ supply current at the 2 kHz code
.param fcode=9 qcode=7
.include lib/fixture.spice

* Drive the channel
Vdd vdd 0 {vdd}
Vcm vcm_src 0 {vdd/2}
Iref vdd iref 50n
Vin in_src 0 dc {vdd/2}

.control
set num_threads=1
save i(vdd)

* Average over the second millisecond
* A failed meas keeps its old value, so it starts at zero and is checked.
tran 5u 2m 0 5u
let idd_avg = 0
meas tran idd_avg avg i(vdd) from=1m to=2m
if idd_avg ge 0
  echo "error: no supply current from 1 to 2 ms"
  quit 1
end
let idd_ua = -idd_avg*1e6
print idd_ua
.endc
.end
