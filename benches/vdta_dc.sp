VDTA operating point and slope factor
VDD vdd 0 {vdd}

* hold inputs and outputs at VCM
VCM cm 0 {vdd/2}
VP vp cm dc 0 ac 0.5
VN vn cm dc 0 ac 0.5 180
VZP zp cm 0
VZN zn cm 0
VXP xp cm 0
VXN xn cm 0

* sink the stage currents from VDD
* The sources get 1 Tohm, not the usual 1 Gohm, whose 0.9 nA would swamp the smallest
* currents of 1.5 nA. A source trimmed against that leak goes negative, and the op then fails.
Ifirst_stage vdd ibf 15n
Rfirst_stage vdd ibf 1t
Cfirst_stage vdd ibf 1p
Isecond_stage vdd ibs 15n
Rsecond_stage vdd ibs 1t
Csecond_stage vdd ibs 1p

* read the run's temperature
Btemperature temperature 0 v=temper
Rtemperature temperature 0 1meg

* place one VDTA
Xvdta vp vn zp zn xp xn cm ibf ibs vdd 0 vdta

* Lower gmin, because at ss_cold the 110 nA point does not converge with the default.
.options gmin=1e-15

.control
set num_threads=1

* list the saturated devices of each stage
* A single device is judged by PSP's own vds - vdss (its output vsat): PMOS tail, tail and
* output cascodes, fold sources, input pairs, the reference's cascode and the PMOS feed of
* the NMOS cascode diode. An NMOS mirror is a stack of 0.13 um segments whose lower ones run
* in triode by design, so a stack is judged by its drain voltage against 4 UT, the vdss that
* PSP gives the long PMOS devices in weak inversion: NMOS tail, fold sinks,
* the reference copy and the PMOS cascode feed. The @n names need the schematic netlist.
set pmos_devices = ( tail_p fold_p_plus fold_p_minus casc_p_plus casc_p_minus casc_n_feed pair_p_plus pair_p_minus )
set nmos_devices = ( tail_n_casc casc_n_plus casc_n_minus ref_casc pair_n_plus pair_n_minus )
set stack_drains = ( tail_mid_n fold_low_plus fold_low_minus ref_mid casc_p )

* set the three bias points
* The damping stage is sized for the same 1.5 to 110 nA as the first stage, which holds
* every Q code at the 2 kHz code and Q code 7 at every f0 code.
set first_currents = ( 1.5e-9 110e-9 15e-9 )
set second_currents = ( 1.5e-9 110e-9 15e-9 )
set point_names = ( smallest largest slope )

* start the searches
set margin = 1e9
set margin_device = none
set diode = 1e9
set diode_device = none
set slope_n = 1e9

foreach point 1 2 3
  set first_target = $first_currents[$point]
  set second_target = $second_currents[$point]

  * solve the operating point
  * A failed analysis leaves the last plot current, so every plot goes first.
  alter @ifirst_stage[dc] = $first_target
  alter @isecond_stage[dc] = $second_target
  destroy all
  op
  let thermal_voltage = boltz*(v(temperature) + 273.15)/echarge
  if thermal_voltage > 0.02 and thermal_voltage < 0.035 and v(ibf) > 0 and v(ibs) > 0
    set thermal_voltage = $&thermal_voltage
  else
    echo "ABORT: no operating point at the $point_names[$point] point"
    quit 1
  end

  * report the tail copies
  let tail_n = @n.xvdta.xfirst_tail_n_1.nsg13_lv_nmos[ids]/$first_target
  let tail_p = @n.xvdta.xfirst_tail_p.nsg13_lv_pmos[ids]/$first_target
  echo "check: $point_names[$point] point, first stage tails at $&tail_n (NMOS) and $&tail_p (PMOS) of $first_target A"
  let tail_n = @n.xvdta.xsecond_tail_n_1.nsg13_lv_nmos[ids]/$second_target
  let tail_p = @n.xvdta.xsecond_tail_p.nsg13_lv_pmos[ids]/$second_target
  echo "check: $point_names[$point] point, second stage tails at $&tail_n (NMOS) and $&tail_p (PMOS) of $second_target A"

  if $point < 3
    * find the smallest saturation margin
    foreach stage first second
      foreach device $pmos_devices
        let margin_now = @n.xvdta.x{$stage}_{$device}.nsg13_lv_pmos[vsat]
        if margin_now < $margin
          set margin = $&margin_now
          set margin_device = "{$stage}_{$device} at the $point_names[$point] point"
        end
      end
      foreach device $nmos_devices
        let margin_now = @n.xvdta.x{$stage}_{$device}.nsg13_lv_nmos[vsat]
        if margin_now < $margin
          set margin = $&margin_now
          set margin_device = "{$stage}_{$device} at the $point_names[$point] point"
        end
      end
      foreach drain $stack_drains
        let margin_now = v(xvdta.{$stage}_{$drain}) - 4*$thermal_voltage
        if margin_now < $margin
          set margin = $&margin_now
          set margin_device = "the stack below {$stage}_{$drain} at the $point_names[$point] point"
        end
      end
    end
  end

  if $point = 1
    * find the smallest NMOS diode
    foreach node ibf ibs xvdta.first_casc_n xvdta.second_casc_n
      let diode_now = v({$node})/$thermal_voltage
      if diode_now < $diode
        set diode = $&diode_now
        set diode_device = "the diode stack on $node"
      end
    end
  end

  if $point = 3
    * measure the first stage transconductance
    * The AC source splits 1 V across VP and VN, so the ZP current is gm itself. IB is
    * the bench's IBF, not the tail's copy, so n also holds the tail and fold losses that f0 sees.
    destroy all
    ac lin 1 10 10
    let transconductance = real(i(vzp))
    if transconductance > 0
      let slope_n = $first_target/(2*$thermal_voltage*transconductance)
      set slope_n = $&slope_n
    else
      echo "ABORT: no transconductance from VP - VN to ZP"
      quit 1
    end
  end
end

* print the figures
if $margin > 1e8 or $diode > 1e8 or $slope_n > 1e8
  echo "ABORT: no device was judged"
  quit 1
end
echo "check: vds margin set by $margin_device"
echo "check: diode figure set by $diode_device"
let vds_margin_mv = $margin*1000
echo "vds_margin_mv = $&vds_margin_mv"
echo "diode_vgs_ut = $diode"
echo "slope_n = $slope_n"
.endc
.end
