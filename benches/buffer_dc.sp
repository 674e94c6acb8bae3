buffer operating point and gain at 2 kHz
VDD vdd 0 {vdd}
VSUPPLY vdd vdd_cell 0

* input node at VCM
VCM cm 0 dc {vdd/2} ac 1
RIN cm in 10k
CIN in 0 20p

* bias current from the DAC
IBIAS vdd ib 25n
RBIAS vdd ib 1g
CBIAS vdd ib 1p

* buffer with its loop closed
XBUF in out ib loop loop vdd_cell 0 fvf_buffer
XLOAD out 0 cap_cmim w=36.5u l=36.5u

.control
set num_threads=1
op
let xd_minus_out = v(loop)-v(out)
let idd = i(VSUPPLY)*1e9
let ib_vgs = v(ib)*1e3
echo "xd_minus_out_v = $&xd_minus_out"
echo "out_v = $&v(out)"
echo "idd_na = $&idd"
echo "ib_vgs_mv = $&ib_vgs"
ac lin 1 2k 2k
let gain = db(v(out)/v(in))
echo "gain_2k_db = $&gain"
.endc
.end
