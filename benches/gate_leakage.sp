ALPIQ gate leakage of a VDTA bias line
Vdd vdd 0 {vdd}

* Hold inputs and outputs at VCM
Vcm cm 0 {vdd/2}
Vzp zp cm 0
Vzn zn cm 0

* Feed the bias line at the f0 code 0 current
Ibias vdd ibf 1.94n

* Place one stage
Xstage cm cm zp zn ibf vdd 0 vdta_first

* Start the search near the solution
.nodeset v(ibf)=0.3

.control
set num_threads=1

* Compare the channel current of the diode with the line current
* The four diode strips carry the line's current less what every gate on the line leaks.
* ngspice's gmin acts on these devices only from the second analysis on, so the first op
* gives the model's own leakage and the second adds gmin's share.
let line_current = @ibias[dc]
foreach analysis first second
  op
  let diode = 4*@n.xstage.xdiode_1.xm1.nsg13_lv_nmos[ids]
  if diode le 0
    echo "error: no current in the bias diode"
    quit 1
  end
  let leakage_{$analysis}_pa = (line_current - diode)*1e12
  let leakage_{$analysis}_pct = 100*(line_current - diode)/line_current
  print leakage_{$analysis}_pa leakage_{$analysis}_pct
end
let line_v = v(ibf)
print line_v
.endc
.end
