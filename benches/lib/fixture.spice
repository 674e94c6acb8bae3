* Channel test fixture

* Bit of a code
.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}

* Common mode through its source impedance
* The last .param of a name wins, so a deck sets another value after this file's include.
.param vcm_ohms=10k
Rcm vcm_src vcm {vcm_ohms}

* Output impedance of the reference current source
Rref vdd iref 1G
Cref vdd iref 1p

* Codes through 1 kohm
Vf5 f5_src 0 {vdd*bit(fcode, 5)}
Vf4 f4_src 0 {vdd*bit(fcode, 4)}
Vf3 f3_src 0 {vdd*bit(fcode, 3)}
Vf2 f2_src 0 {vdd*bit(fcode, 2)}
Vf1 f1_src 0 {vdd*bit(fcode, 1)}
Vf0 f0_src 0 {vdd*bit(fcode, 0)}
Vq3 q3_src 0 {vdd*bit(qcode, 3)}
Vq2 q2_src 0 {vdd*bit(qcode, 2)}
Vq1 q1_src 0 {vdd*bit(qcode, 1)}
Vq0 q0_src 0 {vdd*bit(qcode, 0)}
Rf5 f5_src f5 1k
Rf4 f4_src f4 1k
Rf3 f3_src f3 1k
Rf2 f2_src f2 1k
Rf1 f1_src f1 1k
Rf0 f0_src f0 1k
Rq3 q3_src q3 1k
Rq2 q2_src q2 1k
Rq1 q1_src q1 1k
Rq0 q0_src q0 1k

* Channel with its input source impedance
.include ../../ip/alpiq_channel.spice
Rin in_src vin 10k
Xdut vin vout vcm iref f5 f4 f3 f2 f1 f0 q3 q2 q1 q0 vdd 0 alpiq_channel

* Next stage of 2 pF
Xload vout 0 cap_cmim w=36.5u l=36.5u

* Start the operating point search at common mode
* The integrator nodes have gigaohm output resistance, so Newton steps from 0 V often fail to converge.
.nodeset v(xdut.lp)={vdd/2} v(xdut.bp)={vdd/2}
