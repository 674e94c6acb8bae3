ALPIQ buffer operating point and gain at 2 kHz
Vdd vdd 0 {vdd}
Vsupply vdd vdd_cell 0

* Step the input around common mode
Vcm cm_mid 0 dc {vdd/2}
Vstep cm cm_mid dc 0 ac 1
Rin cm in 10k
Cin in 0 23p

* Bias the buffer as the DAC does
Ibias vdd ib 25n
Rbias vdd ib 1g
Cbias vdd ib 1p

* Close the buffer's loop
Xbuffer in out ib xd xd vdd_cell 0 fvf_buffer

* Load the output with the next stage and the wires
Xload out 0 cap_cmim w=36.5u l=36.5u
Xwire_out out 0 cparasitic c=30f
Xwire_xd xd 0 cparasitic c=10f

.control
set num_threads=1

* Step the input over the range that bp reaches
* A failed analysis leaves the earlier plot current, so every plot goes first,
* and the figures live in the constants plot, which destroy leaves alone.
set steps = ( low mid high )
set offsets = ( -0.12 0 0.12 )
setplot const
let output_level = 0
let input_level = 0
let headroom = 0
let source_room = 0
let smallest_headroom = 1e9
let gain_2k_db = -1000
foreach step 1 2 3
  alter vstep dc = $offsets[$step]

  * Measure the headroom
  destroy all
  let const.output_level = 0
  let const.input_level = 0
  op
  let const.output_level = v(out)
  let const.input_level = v(in)
  if const.output_level le 0.05 or const.output_level ge const.input_level
    echo "error: no buffer operating point at the $steps[$step] step"
    quit 1
  end
  let const.headroom = v(xd) - v(out)
  echo "xd_minus_out_$steps[$step]_v = $&const.headroom"

  * Measure the room of the source at XD and of the sink at OUT
  let const.source_room = v(vdd_cell) - v(xd)
  echo "vdd_minus_xd_$steps[$step]_v = $&const.source_room"
  echo "out_$steps[$step]_v = $&const.output_level"
  if const.headroom lt const.smallest_headroom
    let const.smallest_headroom = const.headroom
  end

  * Measure the rest at common mode
  if $step = 2
    let idd = i(vsupply)*1e9
    let ib_vgs = v(ib)*1e3
    echo "out_v = $&const.output_level"
    echo "idd_na = $&idd"
    echo "ib_vgs_mv = $&ib_vgs"
    destroy all
    ac lin 1 2k 2k
    let const.gain_2k_db = db(v(out)/v(in))
  end
end
if const.gain_2k_db lt -500
  echo "error: no gain at 2 kHz"
  quit 1
end
echo "gain_2k_db = $&const.gain_2k_db"
echo "xd_minus_out_v = $&const.smallest_headroom"
.endc
.end
