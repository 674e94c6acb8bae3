ALPIQ VDTA stage operating point
Vdd vdd 0 {vdd}

* Hold inputs and outputs at VCM
Vcm cm 0 {vdd/2}
Vp vp cm dc 0 ac 0.5
Vn vn cm dc 0 ac 0.5 180
Vzp zp cm 0
Vzn zn cm 0
Vxp xp cm 0
Vxn xn cm 0

* Sink the stage currents from VDD
* The sources get 1 Tohm, not the usual 1 Gohm, whose 0.9 nA would swamp the smallest currents of 1.5 nA.
Ifirst vdd ibf 15n
Rfirst vdd ibf 1t
Cfirst vdd ibf 1p
Isecond vdd ibs 15n
Rsecond vdd ibs 1t
Csecond vdd ibs 1p

* Read the run's temperature
Btemperature temperature 0 v=temper
Rtemperature temperature 0 1meg

* Place both stages of VDTA2
Xfirst vp vn zp zn ibf vdd 0 vdta_first
Xsecond vp vn xp xn ibs vdd 0 vdta_first

* Start the search near the solution
* At ss and 0 C the search from 0 V fails at every bias point, and it converges from these
* levels of the ss_hot solution at 1.5 nA.
.nodeset v(ibf)=0.3 v(ibs)=0.3
.nodeset v(xfirst.bias_p)={vdd-0.26} v(xfirst.casc_p)={vdd-0.28} v(xfirst.fold_high_plus)={vdd-0.17} v(xfirst.fold_high_minus)={vdd-0.17}
.nodeset v(xfirst.casc_n)=0.33 v(xfirst.fold_low_plus)=0.19 v(xfirst.fold_low_minus)=0.19 v(xfirst.ref_mid)=0.24
.nodeset v(xfirst.tail_mid_n)=0.21 v(xfirst.tail_n)={vdd/2-0.005} v(xfirst.tail_p)={vdd/2+0.04}
.nodeset v(xsecond.bias_p)={vdd-0.26} v(xsecond.casc_p)={vdd-0.28} v(xsecond.fold_high_plus)={vdd-0.17} v(xsecond.fold_high_minus)={vdd-0.17}
.nodeset v(xsecond.casc_n)=0.33 v(xsecond.fold_low_plus)=0.19 v(xsecond.fold_low_minus)=0.19 v(xsecond.ref_mid)=0.24
.nodeset v(xsecond.tail_mid_n)=0.21 v(xsecond.tail_n)={vdd/2-0.005} v(xsecond.tail_p)={vdd/2+0.04}

.control
set num_threads=1

* List the devices to judge
* The design notes give the method, under the VDTA's operating point.
set pmos_devices = ( tail_p fold_p_plus fold_p_minus casc_p_plus casc_p_minus casc_n_feed pair_p_plus_a pair_p_plus_b pair_p_minus_a pair_p_minus_b )
set nmos_devices = ( tail_n_casc casc_n_plus casc_n_minus ref_casc pair_n_plus_a pair_n_plus_b pair_n_minus_a pair_n_minus_b )
set stack_drains = ( tail_mid_n fold_low_plus fold_low_minus ref_mid casc_p )

* Set the three bias points
* The damping stage is sized for the same 1.5 to 126.5 nA as the first stage.
set currents = ( 1.5e-9 126.5e-9 15e-9 )
set point_names = ( smallest largest slope )

* Start the searches
set margin = 1e9
set margin_device = none
set diode = 1e9
set diode_device = none
set fold_source = 1e9
set slope_n = 1e9

foreach point 1 2 3
  set target = $currents[$point]

  * Solve the operating point
  * A failed analysis leaves the last plot current, so every plot goes first.
  alter @ifirst[dc] = $target
  alter @isecond[dc] = $target
  destroy all
  op
  let thermal_voltage = boltz*(v(temperature) + 273.15)/echarge
  if thermal_voltage > 0.02 and thermal_voltage < 0.035 and v(ibf) > 0 and v(ibs) > 0
    set thermal_voltage = $&thermal_voltage
  else
    echo "error: no operating point at the $point_names[$point] point"
    quit 1
  end

  * Report the tail copies
  foreach stage first second
    let tail_n = @n.x{$stage}.xtail_n_1.xm1.nsg13_lv_nmos[ids]*4/$target
    let tail_p = @n.x{$stage}.xtail_p.nsg13_lv_pmos[ids]/$target
    echo "check: $point_names[$point] point, $stage stage tails at $&tail_n (NMOS) and $&tail_p (PMOS) of $target A"
  end

  if $point < 3
    * Find the smallest saturation margin
    foreach stage first second
      foreach device $pmos_devices
        let margin_now = @n.x{$stage}.x{$device}.nsg13_lv_pmos[vsat]
        if margin_now < $margin
          set margin = $&margin_now
          set margin_device = "{$stage} {$device} at the $point_names[$point] point"
        end
      end
      foreach device $nmos_devices
        let margin_now = @n.x{$stage}.x{$device}.nsg13_lv_nmos[vsat]
        if margin_now < $margin
          set margin = $&margin_now
          set margin_device = "{$stage} {$device} at the $point_names[$point] point"
        end
      end
      foreach drain $stack_drains
        let margin_now = v(x{$stage}.{$drain}) - 4*$thermal_voltage
        if margin_now < $margin
          set margin = $&margin_now
          set margin_device = "the strips below {$stage} {$drain} at the $point_names[$point] point"
        end
      end

      * Find the smallest fold source voltage
      foreach side plus minus
        let fold_now = (v(vdd) - v(x{$stage}.fold_high_{$side}))/$thermal_voltage
        if fold_now < $fold_source
          set fold_source = $&fold_now
        end
      end
    end
  end

  if $point = 1
    * Find the smallest diode
    foreach stage first second
      let nmos_diode = v(x{$stage}.casc_n)/$thermal_voltage
      let bias_p_diode = (v(vdd) - v(x{$stage}.bias_p))/$thermal_voltage
      let casc_p_diode = (v(vdd) - v(x{$stage}.casc_p))/$thermal_voltage
      foreach diode_name nmos_diode bias_p_diode casc_p_diode
        let diode_now = {$diode_name}
        if diode_now < $diode
          set diode = $&diode_now
          set diode_device = "$diode_name of the $stage stage"
        end
      end
    end
    foreach node ibf ibs
      let diode_now = v({$node})/$thermal_voltage
      if diode_now < $diode
        set diode = $&diode_now
        set diode_device = "the bias diode on $node"
      end
    end
  end

  if $point = 3
    * Measure the first stage transconductance
    * The AC source splits 1 V across VP and VN, so the ZP current is gm itself.
    destroy all
    ac lin 1 10 10
    let transconductance = real(i(vzp))
    if transconductance > 0
      let slope_n = $target/(2*$thermal_voltage*transconductance)
      set slope_n = $&slope_n
    else
      echo "error: no transconductance from VP - VN to ZP"
      quit 1
    end
  end
end

* Print the figures
if $margin > 1e8 or $diode > 1e8 or $slope_n > 1e8 or $fold_source > 1e8
  echo "error: no device was judged"
  quit 1
end
echo "check: VDS margin set by $margin_device"
echo "check: diode figure set by $diode_device"
let vds_margin_mv = $margin*1000
echo "vds_margin_mv = $&vds_margin_mv"
echo "diode_vgs_ut = $diode"
echo "fold_source_ut = $fold_source"
echo "slope_n = $slope_n"
.endc
.end
