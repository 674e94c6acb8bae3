ALPIQ buffer loop gain by double injection
Vdd vdd 0 {vdd}

* Step the input around common mode
Vcm cm_mid 0 dc {vdd/2}
Vstep cm cm_mid dc 0
Rin cm in 10k
Cin in 0 23p

* Bias the buffer as the DAC does
Ibias vdd ib 25n
Rbias vdd ib 1g
Cbias vdd ib 1p

* Break the buffer's loop between xd and xg
Xbuffer in out ib xd xg vdd 0 fvf_buffer

* Load the output with the next stage and the wires
Xload out 0 cap_cmim w=36.5u l=36.5u
Xwire_out out 0 cparasitic c=30f
Xwire_xd xd 0 cparasitic c=10f

* Inject at the break, where the voltage probe also closes the loop at DC
Vprobe xg xd dc 0 ac 1
Iprobe 0 xd dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save in out xg vprobe#branch

* Step the input over the range that bp reaches
* A failed analysis leaves the earlier plot current, so every plot goes first,
* and the check's level lives in the constants plot, which destroy leaves alone.
set steps = ( low mid high )
set offsets = ( -0.12 0 0.12 )
setplot const
let output_level = 0
let input_level = 0
foreach step 1 2 3
  alter vstep dc = $offsets[$step]

  * Check the operating point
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

  * Inject the voltage, then the current
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  setplot const
  ac dec 40 1 100meg
  set voltage_plot = $curplot
  setplot const
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 40 1 100meg

  * Write both runs for the post script
  let v_voltage = {$voltage_plot}.v(xg)
  let i_voltage = -{$voltage_plot}.i(vprobe)
  let v_current = v(xg)
  let i_current = -i(vprobe)
  wrdata buffer_loop_$steps[$step].txt v_voltage i_voltage v_current i_current
end
.endc
.end
