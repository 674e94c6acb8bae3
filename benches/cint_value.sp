ALPIQ integrating capacitor value at 1 kHz

* Sources
Vsource source 0 dc {vdd/2} ac 1
Rsource source top 1k
Xdut top 0 cint

.control
set num_threads=1
save top vsource#branch

* Capacitance from the current and the voltage across it
ac lin 1 1k 1k
let current = mag(i(vsource))
let voltage = mag(v(top))
if voltage le 0
  echo "error: no AC voltage across the capacitor"
  quit 1
end
let capacitance_pf = current/(2*pi*1e3*voltage)*1e12
if capacitance_pf le 0
  echo "error: no AC current into the capacitor"
  quit 1
end
print capacitance_pf
.endc
.end
