Two-pole loop of known phase margin
* Loop gain T = gm r1 gm (r2 || rin) / ((1 + s/p1) (1 + s/p2)): 60 dB at DC, p1 = 100 Hz,
* p2 = 100 kHz, then 30 kHz. The load on xg makes a single voltage injection wrong.
* The sign parameter flips the loop into positive feedback.
.param sign=1 p2=100k twopi=6.283185307179586
.param gm=1m r1=100k c1={1/(twopi*100*r1)}
.param r2=20k rin=20k c2=100p cin={1/(twopi*p2*10k) - c2}

* Invert from xg to a
G1 a 0 xg 0 {sign*gm}
R1 a 0 {r1}
C1 a 0 {c1}

* Drive xd from a
G2 0 xd a 0 {gm}
R2 xd 0 {r2}
C2 xd 0 {c2}

* Load the input
Rin xg 0 {rin}
Cin xg 0 {cin}

* Break the loop between xd and xg
Vprobe xg xd dc 0 ac 1
Iprobe 0 xd dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Measure at p2 = 100 kHz, at p2 = 30 kHz, then with the sign flipped
set cases = ( two_pole_loop two_pole_slow two_pole_flipped )
foreach step 1 2 3
  if $step = 2
    alterparam p2=30k
    reset
  end
  if $step = 3
    alterparam p2=100k
    alterparam sign=-1
    reset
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

  * Write both runs for the loop gain
  let v_voltage = {$voltage_plot}.v(xg)
  let i_voltage = -{$voltage_plot}.i(vprobe)
  let v_current = v(xg)
  let i_current = -i(vprobe)
  wrdata $cases[$step].txt v_voltage i_voltage v_current i_current
end
.endc
.end
