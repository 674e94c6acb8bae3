RLC band-pass of known f0 and Q
* A series resistor into a parallel LC: f0 = 1/(2 pi sqrt(LC)), Q = R sqrt(C/L), 0 dB at f0.
.param f0=2k q=2 c=10n twopi=6.283185307179586
.param l={1/((twopi*f0)**2*c)}
.param r={q*sqrt(l/c)}

* Drive the input
Vin in 0 dc 0 ac 1

* Filter the input
R1 in vout {r}
L1 vout 0 {l}
C1 vout 0 {c}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vout

* Sweep at Q = 2, then at Q = 8
ac dec 100 100 40k
wrdata rlc_q2.txt vdb(vout)
alterparam q=8
reset
ac dec 100 100 40k
wrdata rlc_q8.txt vdb(vout)

* Write the magnitude as well
let magnitude = mag(v(vout))
wrdata rlc_q8_magnitude.txt magnitude
.endc
.end
