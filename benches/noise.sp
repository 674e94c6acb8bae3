ALPIQ output noise at the 2 kHz code
.param fcode=9 qcode=7
.include lib/fixture.spice

* Drive the channel
Vdd vdd 0 {vdd}
Vcm vcm_src 0 {vdd/2}
Iref vdd iref 50n
Vin in_src 0 dc {vdd/2} ac 0

.control
set num_threads=1

* Integrate from 100 Hz to 20 kHz
* The summary count makes ngspice keep every device's integrated share.
* A failed analysis leaves the earlier plot current, so the figure starts at zero there and is checked.
let vn_uvrms = 0
noise v(vout) Vin dec 50 100 20k 100000
setplot noise2
let vn_uvrms = onoise_total*1e6
if vn_uvrms le 0
  echo "error: no integrated noise"
  quit 1
end
print vn_uvrms

* Write the shares for the post script
set filetype=ascii
write noise_summary.raw

* Write the output noise density
* A noise run with a summary count keeps its spectrum at the first point alone, so the
* density comes from a run of its own.
noise v(vout) Vin dec 50 100 20k
setplot noise3
set wr_singlescale
set wr_vecnames
wrdata noise_density.txt onoise_spectrum
.endc
.end
