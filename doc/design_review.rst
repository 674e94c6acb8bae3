ALPIQ design review
===================

The plan of the channel was reviewed before design work began, and a second review of the plan and the specification followed. This table keeps each failing case that was found, how severe it was, what was done, and the test or run in this project that now covers it. Unless a row says otherwise, the covering figure is printed by ``signoff run signoff/alpiq.toml`` at every corner from the schematic.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 10 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A stacked complementary FCS with cascoded outputs leaves each pair a VGS window of about 75 mV at 1.08 V, while the pair's VGS moves about 0.27 V over corners and the 64:1 bias range.
     - Blocks the design
     - Every FCS stage of ``ip/vdta.spice`` folds both pairs into cascoded branches whose fold currents are copies of the stage's own bias. The PMOS tails have no cascode, because at ss_cold and 110 nA a cascode was pushed into triode.
     - ``vdta_dc`` prints ``vds_margin_mv``, the smallest VDS - VDSsat of the saturated devices at 1.5 nA and 110 nA in both stages (row ``vdta_headroom``). ``tune`` at ss_hot and ``qsweep`` at ff_hot. ``tune`` at ss_cold gives no figure yet, because no operating point of the channel converges there, and stays listed.
   * - 2
     - The flipped voltage follower's input device is in triode at VCM = VDD/2, so the gain falls by 3 to 30 dB.
     - Blocks the design
     - A weak-inversion source follower between XD and the shunt device's gate raises XD by its VGS. The shunt device is a strong-inversion stack.
     - ``buffer_dc`` prints ``xd_minus_out_v`` (row ``buffer_headroom``, at least 0.1 V) and ``gain_2k_db``. ``channel`` gives ``gain_db`` (row ``main_gain``).
   * - 3
     - Nanoampere NMOS diodes settle below 4 UT at ff_hot, so their mirrors copy up to three times their current, which breaks f0_low and q_top.
     - Misses rows
     - Every NMOS diode and mirror of the VDTA is a stack of 0.13 um segments, the DAC's NMOS diodes are 1/80 stacks, and the PMOS diodes are 10 um long. Cascode gates have diodes of their own.
     - ``vdta_dc`` prints ``diode_vgs_ut`` at 1.5 nA (row ``vdta_diode_bias``, at least 5 UT). ``tune`` (``f0_low``) and ``qsweep`` (``q_top``) at ff_hot.
   * - 4
     - Units switched at their gates keep 2 to 9 % of their current at ff_hot, so f0 at F = 0 lands between 470 Hz and 1.3 kHz, and a model fed (F+1) Iu errs by the leakage.
     - Misses rows
     - Each f0 DAC unit has a series drain switch, built as a PMOS tee with a PMOS clamp, and is never switched at its gate. The model is not built yet. It must read the DAC's current per code from a DC sweep at the same corner.
     - ``dac_codes`` prints ``ibf1_f0_ratio`` (IBF1 at F = 0 over Iu) and ``f0dac_inl_lsb`` over all 64 codes (row ``f0dac_linearity``). ``tune`` at ff_hot. The model bench is listed in ``signoff/pending``.
   * - 5
     - Offsets of VDTA1 and of the damping stage move the VDTA2 first stage off the centre of its tanh, which spreads f0 and can kill the channel at Q code 15.
     - Misses rows
     - Input devices of 10 um^2 (NMOS) and 15 um^2 (PMOS) for about 3 mV of offset sigma per FCS.
     - ``bp`` prints ``bp_offset_mv`` beside ``f0_hz`` in each of its 30 mismatch samples (row ``f0_sigma``). The qsweep under mismatch has not been run yet and stays listed.
   * - 6
     - The follower's loop has about 12 degrees of phase margin with the 2 pF load.
     - Misses a row
     - A cap_cmim of about 0.94 pF at XD with the strong-inversion shunt device.
     - ``buffer_loop`` prints ``pm_deg`` with ``fc_hz`` beside it (row ``buffer_phase_margin``).
   * - 7
     - The follower's loop could not be reached from a bench, because all its joints were inside the subcircuit.
     - Misses a row
     - The loop comes out as ports XD and XG. The channel joins them, and ``buffer_loop`` breaks them.
     - ``buffer_loop`` (Tian's double injection). Its closed-loop check is ``buffer_dc``, which joins XD and XG and gives ``gain_2k_db`` near the channel's passband loss.
   * - 8
     - The slope factor is about 1.15 for long devices, not 1.3, so the 2 kHz code would land at 2.23 to 2.29 kHz.
     - Misses a row
     - The pairs as drawn measure n = 1.29 (0.5 um PMOS and 1 um NMOS pairs, with the fold losses), so the DAC unit was set from the measured f0, not from 1.15.
     - ``vdta_dc`` prints ``slope_n`` at each corner (0, 27 and 70 C). ``bp`` at tt (row ``main_f0_typical``). ``thd`` at ss_cold and ff_cold.
   * - 9
     - Folding adds the fold sources' noise, which the first noise budget did not hold.
     - Margin
     - Both fold sources of an output are copies from the stage's own bias, so the common part cancels. The PMOS reference branch, whose noise is not cancelled, runs at 2 IB.
     - ``noise`` prints ``fold_share_pct``, ``reference_share_pct`` and ``buffer_share_pct`` from ngspice's per-device noise beside ``vn_uvrms`` (row ``noise``).
   * - 10
     - The CI time budget left out the faults and the drawn blocks.
     - Margin
     - The planted circuit fault aims at ``bp`` at the 2 kHz code. Operating points skip gmin stepping, which cost about 18 s each.
     - The run folders of each whole ``signoff run`` under ``build/signoff/alpiq/spec``. On 8 cores the spec group took 23 minutes and the fault 16 s, about 138 CPU minutes in all. The benches started from a supply ramp (thd about 7 minutes a corner, channel about 5) and the failed operating points at ss_cold (about 10 minutes each) cost most. The drawn blocks and the model are not built yet, so their share is not measured.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 10 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - F1 and F4 of the f0 DAC swapped (or Q0 and Q2 of the Q DAC) pass every row, because the benches use only F = 0, 9 and 63, where the swapped bits are equal. With the swap, F = 16 gives about 600 Hz instead of 3.4 kHz.
     - Misses a fault
     - A DAC bench steps both DACs through all their codes and holds every output to (F+1) Iu and IF (Q+1)/8. With F1 and F4 swapped it gives 14 LSB of error, and with Q0 and Q2 swapped 3.1 LSB. The Q sweep also judges Q at every code against 8/(code+1). The model, when built, must take the DAC current at every code, not at three.
     - ``dac_codes`` (rows ``f0dac_linearity`` and ``qdac_linearity``, at most 0.5 LSB), ``qsweep`` (row ``q_law``, at most 10 %). The model's part is listed in ``signoff/pending``.
