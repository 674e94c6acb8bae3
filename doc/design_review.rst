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
     - ``vdta_dc`` prints ``vds_margin_mv``, the smallest VDS - VDSsat of the saturated devices at 1.5 nA and 110 nA in both stages (row ``vdta_headroom``). ``tune`` at ss_hot and ss_cold, and ``qsweep`` at ff_hot.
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
     - Each f0 DAC unit has a series drain switch, built as a PMOS tee with a PMOS clamp, and is never switched at its gate. The model reads the DAC's current at every code from an operating point of each code at the same corner.
     - ``dac_codes`` prints ``ibf1_f0_ratio`` (IBF1 at F = 0 over Iu) and ``f0dac_inl_lsb`` over all 64 codes (row ``f0dac_linearity``). ``tune`` at ff_hot. ``model`` compares the model with the transistors at F = 0, 3, 9, 21, 42 and 63 (row ``model_f0``).
   * - 5
     - Offsets of VDTA1 and of the damping stage move the VDTA2 first stage off the centre of its tanh, which spreads f0 and can kill the channel at Q code 15.
     - Misses rows
     - Input devices of 10 um^2 (NMOS) and 15 um^2 (PMOS) for about 3 mV of offset sigma per FCS.
     - ``bp`` prints ``bp_offset_mv`` beside ``f0_hz`` in each of its 30 mismatch samples (row ``f0_sigma``). ``qsweep_mismatch`` gives the spread of f0 over Q codes 0, 7 and 15 in each of 30 mismatch samples (row ``q_sweep_mismatch``, at most 5 %).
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

Repairs after the review of the first landing
---------------------------------------------

The first whole channel was run on a clean clone, read as a designer would, and run at cases that no bench measured. Each repair below names the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 28 10 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - No operating point of the channel at ss_cold, so f0_low, f0_high, q_sweep_f0_shift, q_top, q_law and noise had no figure there.
     - Misses rows
     - VDTA1 is the one-stage cell ``vdta_first``. Every bench that needs an operating point reaches it by continuation (``benches/continuation.py``): the typical models at 27 C, then the corner's models at 27 C, then the corner, each step started from every node voltage of the last as ``.nodeset`` lines, at every corner alike. A dead or runaway state (VOUT not 0.05 to 0.4 V below VCM, or bp more than 50 mV from VCM) fails the bench. The design notes give the cases that failed on the way.
     - ``bp``, ``tune``, ``qsweep``, ``qsweep_mismatch``, ``noise`` and ``psrr`` at all five corners in ``signoff run signoff/alpiq.toml``. ``make continuation-check`` runs ``bp`` and ``noise`` both ways at tt and ff_cold (``runs/plain_op.toml``).
   * - 2
     - The measurements inside the benches' control blocks had no tests.
     - Misses a fault
     - The -3 dB search, the Q law, the Tian loop gain and crossover and the DAC INL moved into ``benches/measure.py``, which the benches run on the tables that their decks write.
     - ``tests/test_measure.py`` with known-answer cases in ``tests/cases/``: an RLC band-pass of known f0 and Q, a two-pole loop of known phase margin with a flipped sign that must fail, and DAC tables with one planted 1 LSB error.
   * - 3
     - CI built nothing from source, ``write_qdac.py`` had command-line knobs, and ``ip/vdta.spice`` typed out one segment 464 times.
     - Misses a fault
     - ``.ci/run`` runs every writer into ``build/generated`` (``make generate``) and both layout scripts into ``build/gds`` (``make layout``). ``write_qdac.py`` has no arguments but the output folder. ``ip/write_vdta.py`` writes ``vdta_first`` with its mirrors as repeated instances of two fixed strip subcircuits (``nstrip32``, ``nstrip24``), each the drawn strip; the diodes' VGS was measured again at the new width.
     - Four ``[[rebuilt]]`` entries in ``signoff/alpiq.toml`` hold ``ip/f0dac.spice``, ``ip/qdac.spice``, ``ip/vdta_first.spice`` and ``benches/dac_codes.sp`` equal to the fresh build. ``vdta_dc`` prints ``diode_vgs_ut``.
   * - 4
     - ``first_fold_p_plus`` had 4.84 UT of source-drain voltage at tt and 4.53 UT at ff_cold against a comment of 5 UT, and the PMOS diode read 4.2 UT at ff_hot.
     - Misses a row
     - The PMOS mirror fingers are 0.4/10 um (from 1.2/10) and the cascode diode 0.5/20 um (from 0.5/10), which lifts the PMOS diode to 5.14 UT at ff_hot and the fold source to 5.22 UT at ff_cold. The comments give these figures.
     - ``vdta_dc`` in ``signoff/vdta_bias.toml`` now includes both PMOS diodes in ``diode_vgs_ut`` (row ``vdta_diode_bias``, at least 5 UT) and prints ``fold_source_ut``.
   * - 5
     - ``dac_codes`` loaded the DAC outputs with stand-in diodes, 0.464 V against 0.532 V of the real IBF at 104 nA at ss_cold.
     - Misses a row
     - Each DAC output drives what it drives in the channel: a VDTA stage's bias input, its four diode strips, and the buffer itself. With three whole ``vdta_first`` cells the code sweep did not finish at ss_cold (design notes); the rest of the stage adds picoamperes of gate leakage. Each code is solved from the last code's solution by continuation.
     - ``dac_codes`` (rows ``f0dac_linearity`` and ``qdac_linearity``), 0.068 and 0.160 LSB at tt against 0.072 and 0.160 LSB with the whole cells as loads.
   * - 6
     - ``buffer_loop`` and ``buffer_dc`` held the input at VCM without the channel's XD and VOUT wire loads, while bp swings about 0.12 V either side at 30 mVpp and Q code 0.
     - Misses a row
     - Both step the input to VCM - 0.12 V, VCM and VCM + 0.12 V with 10 fF on XD and 30 fF plus the 2 pF load on VOUT, and print the worst step.
     - ``buffer_loop`` (row ``buffer_phase_margin``) and ``buffer_dc`` (row ``buffer_headroom``).
   * - 7
     - The README gave VOUT as VCM - 0.25 V and said that the peak gain equals Q at VOUT.
     - Misleads a user
     - The README gives VOUT 0.14 to 0.23 V below VCM and the peak gain equal to Q at bp, with the buffer's loss after it.
     - The README's tables, from ``channel`` (``vout_mean``) and ``bp``.
   * - 8
     - ``make bp`` also ran 30 mismatch samples on every core, which the README did not say, and the Makefile's pip call lacked the flag of ``.ci/run``.
     - Misleads a user
     - ``SAMPLES`` (default 0) and ``JOBS`` (default 1) in the Makefile. The README says what each command runs, how long it takes and what must be installed.
     - The README's section on using the project.
   * - 9
     - ``buffer_loop.sp`` and ``buffer_dc.sp`` differed in case and wording from the other benches, and ``vdta_dc.sp`` printed "ABORT:" and explained its method in seven lines.
     - Style
     - Matched to the other benches. The method of ``vdta_dc`` is in the design notes.
     - Reading the benches.
   * - 10
     - Step labels were noun phrases, and the f0 DAC called its unit count a trim count, though the design has no trim.
     - Style
     - Step labels are short verb phrases, and the count's label says that it sets the unit current.
     - Reading the benches and ``ip/write_f0dac.py``.
   * - 11
     - gmin moved the bias of every analysis after the first by 3.3 % at F = 0.
     - Misses a row's accuracy
     - ``gmin=1e-14`` and ``abstol=1e-14`` in the ``[spice]`` options of every configuration that simulates the channel. The design notes give each bias line's gate leakage at each corner.
     - ``make gate-leakage`` (``runs/gate_leakage.toml``) prints the leakage of a bias line in the first analysis and in a later one at every corner.

Findings of the review of the revised plan
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 10 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - VDTA1's idle second stage had nodes held only by leakage.
     - Misses rows
     - VDTA1 is the one-stage cell ``vdta_first``; VDTA2 is two instances of it (``ip/vdta.spice``). The rest of ss_cold is reached by continuation.
     - Repair 1 above.
   * - 12
     - gmin moved the bias of every analysis after the first.
     - Misses a row's accuracy
     - Repair 11 above. The strips did not lower the gate count on each bias line: 23 strips of 32 segments (736 gates) hang on IBF, because unequal strips do not mirror by their width. The measured share is in the design notes.
     - ``make gate-leakage``.
   * - 13
     - Dynamic range below the stretch row.
     - Stretch row
     - A 1:4 multi-tanh doublet in every stage was simulated on the schematic at every corner: it gives 49.3 dB at tt but 85 to 104 uVrms of noise against the binding 80 uVrms, so the drawn single pairs stay. The design notes give its THD, noise, current and f0 at every corner.
     - ``model`` gives ``dr_db`` at every corner (row ``dynamic_range``, stretch, model's 1 % point over the transistors' noise); ``make dynamic-range`` (``runs/dynamic_range.toml``, outside CI) checks it on the transistors.
   * - 14
     - Interdigitated stacks could not match the schematic in LVS.
     - Blocks LVS
     - Each stack is one active strip, drawn as the schematic's strip subcircuit; mirrors repeat the strip side by side in a symmetric order, and the input pairs are split in two a side for a common-centroid row with dummies.
     - ``signoff run signoff/vdta_first.toml`` (LVS match).
   * - 15
     - A block bench that probes device quantities fails on an extracted cell.
     - Blocks CI
     - ``vdta_dc`` lives in ``signoff/vdta_bias.toml``, a configuration of kind models without layout keys.
     - ``signoff run signoff/vdta_bias.toml``.
   * - 16
     - A drawn VDTA1 with a different cell would be left undrawn.
     - Misses the extracted rows
     - One drawn leaf, ``vdta_first``, serves all three stages, so every stage of the channel simulates from the extracted cell.
     - ``signoff run signoff/alpiq.toml`` (the channel's rows on the extracted ``vdta_first`` and ``cint``).
   * - 17
     - A capacitor row of 2 % fails at the cap corners.
     - Blocks the capacitor's configuration
     - Tight at tt only, 18 to 22 pF at every corner. Because the cap corner takes the whole band, the array is sized so that MIM and wiring make 20.00 pF at tt.
     - ``signoff run signoff/cint.toml`` (rows ``cint_value_typical`` and ``cint_value``).
   * - 18
     - signoff's LVS is not KLayout's.
     - Misses a requirement
     - ``layout/klayout_lvs.py`` runs the kit's KLayout LVS deck as a command bench without a cell in ``signoff/layout.toml`` (kind models), beside signoff's own LVS of each drawn cell.
     - ``signoff run signoff/layout.toml`` (rows ``klayout_lvs_match_vdta_first`` and ``klayout_lvs_match_cint``), finding 22 below.
   * - 19
     - A layout fault in the capacitor's ties is caught by nothing.
     - Misses the layout fault
     - The planted layout faults exchange the capacitor's plates and move the VDTA stage's tie strips.
     - The ``[[fault]]`` of ``signoff/cint.toml``, caught by LVS, and the three of ``signoff/layout.toml`` (finding 22 below).

Findings of the review of the delivered specification
-----------------------------------------------------

Every binding row was met at every corner when the model landed. The project was then run on a clean clone, and its own checks were tried against deliberate slips on scratch copies. The findings below that this stage covers are listed with the test or run that covers each; findings 33 and 34 belong to power-down. Figures marked CI come from the clean-clone ``.ci/run`` of 3a1805d (extracted VDTA stages and capacitors, schematic DACs and followers), the others from the single ``signoff sim`` runs that the design notes name.

.. list-table::
   :header-rows: 1
   :widths: 4 28 10 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - CI needed about 280 CPU minutes, and qsweep at ss_hot reached signoff's 30-minute time-out on a busy machine.
     - Blocks CI
     - The THD transient starts from the continuation's operating point with a 2 us step and 1.5 ms of settling (0.6515 % at tt and 0.7866 % at ss_cold against 0.652 % and 0.787 % from the supply ramp). The channel's window ends at 6 ms, once VOUT has settled (tt, ss_hot and ss_cold). One DAC sweep a corner, in the model bench, serves the DAC rows, and ``dac_codes`` is gone. ``model_f0_typical`` has a short bench of its own, ``model_typical``. At the corner, an AC deck's own operating point is checked (keepopinfo), so the circuit is solved once, and at tt the continuation runs the deck at once. A chained case takes no transient start. The AC sweeps of ``bp`` and ``qsweep`` cover 300 Hz to 15 kHz. The small configurations run beside the channel's, and the layout checks at tt alone. ``qsweep``, up to 9.6 minutes a corner, has a time-out of 40 minutes.
     - ``.ci/run`` on a clean clone of commit 25108ab: 23 min 36 s on 8 cores and 170.3 CPU minutes, printed at its end; the README gives the minutes of each bench at each corner from that run (``doc/results.py``). Chaining the Q codes was tried and does not converge (design notes).
   * - 21
     - The continuation's last step was guarded by no test: with the typical header at 27 C in the corner's run, or with the dead-state check removed, every test passed.
     - Could hide every corner
     - ``tests/test_continuation.py`` runs the steps with the simulator replaced by a stub that reads each deck.
     - ``test_corner_run_holds_the_corner_header_after_steps_at_27_c`` requires the corner's deck to hold exactly ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``; with the typical header at 27 C it fails, as do ``test_typical_process_when_hot_takes_the_warm_step`` and ``test_failed_chain_takes_the_steps``. With ``alive_lines`` reduced to ``op``, 14 tests fail, among them ``test_dead_solution_fails`` at each step and ``test_dead_corner_raises_from_solve``. ``test_case_without_its_parameter_fails`` covers a missing ``.param``.
   * - 22
     - The layout checks' ``tool:`` rows were not true: in kind models a command bench without a cell runs and its rows are judged.
     - A false exception
     - ``signoff/layout.toml`` (kind models) runs ``layout/rules.py`` and ``layout/klayout_lvs.py`` on both drawn cells with ``no_corners``, and the six ``tool:`` rows are gone. ``.ci/run`` has no layout loop of its own.
     - ``signoff run signoff/layout.toml`` with three planted faults: the VDTA stage's tie strips of rows 2 and 3 drawn at row 1's height (``lu_b_vdta_first``, 7 violations), the capacitor's plates exchanged (``klayout_lvs_match_cint``, and ``lvs:cint`` in ``signoff/cint.toml``) and the capacitor's ring drawn 0.5 um from its lower plate (``wide_metal_spacing_cint``, 4 violations). No plausible slip in ``layout/vdta.py`` breaks the wide-metal rules, because its only wide lines are Metal1 ties and rails with 0.42 um or more beside them.
   * - 23
     - The model was compared with the transistors on f0 alone, so swapping C_LP with C_BP or IBF1 with IBF2, or flipping both output conductances, passed every model test.
     - A model fault could pass
     - The model bench compares Q and peak gain at the same code pairs. Matching Q at Q code 0 within 3 % needed the stages' transcapacitances, VCM's source resistance, the Q DAC's ratio at each f0 code and the lp and bp wire loads in the model.
     - Rows ``model_q`` (``q_err_pct``, at most 3 %) and ``model_gain`` (``gain_err_db``, at most 0.5 dB) at every corner. ``test_model_with_unequal_values_follows_its_equations`` fails in all four of its cases for each of the three slips.
   * - 24
     - The follower's XD was set from VSS by two NMOS VGS while OUT follows VCM, so XD - OUT spread by about 0.27 V over the corners: 0.055 V at ff_hot at VCM + 0.12 V, the PMOS source in triode at ss, 3.8 dB of loop gain at a crossing, and VDD to XD of -23 dB at ss_hot, which set the PSRR miss (36.6 dB).
     - Missed a row of the project's own and the stretch PSRR
     - The folded flipped voltage follower of "The flipped voltage follower: a useful cell for low-voltage low-power circuit design" (Carvajal et al., IEEE Transactions on Circuits and Systems I, 2005): XD drives a weak-inversion PMOS shunt from VDD into OUT, so XD = VDD - VSG(shunt); a degenerated PMOS source at XD and a degenerated NMOS sink at OUT; the compensation capacitor from XD to VDD. A new row ``buffer_loop_gain`` (at least 20 dB) judges the smallest DC loop gain over bp's swing.
     - Rows ``buffer_headroom`` (0.195 V at ss_hot at worst), ``buffer_loop_gain`` (44.8 dB at ff_hot at worst), ``buffer_phase_margin`` (61.2 deg at ss_cold at worst) and the stretch ``psrr`` (48.3 dB at ff_cold at worst, against 36.6 dB before), CI, every corner, three steps of bp's swing; the four crossings in ``doc/crossings.md`` (at least 0.197 V, 37.6 dB and 60.2 deg). The fault ``buffer_source_short`` draws the PMOS source at XD 0.3 um long and fails ``buffer_loop_gain`` (5.8 dB at ff_hot). ``test_loop_steps_report_the_smallest_dc_gain`` runs in both orders.
   * - 25
     - f0 sigma was met inside its own sampling error: 3.26 % over 30 seeds, with a 95 % upper bound of 4.38 %.
     - Yield
     - Every NMOS strip on IBF is 2 um wide: the bias diode and the NMOS tail are four strips of 2 um by 64 segments, the reference copy four of 2 um by 32, each fold sink one of each. Kept at 1 um, the other copies of a 2 um diode copied only 0.72 to 0.89 of their current. ``make mismatch`` records 200 samples outside CI.
     - Row ``f0_sigma`` (1.53 %, CI); ``make mismatch`` (1.64 % over 200 samples, 95 % interval 1.49 to 1.81 %, on 3a1805d, in the datasheet); row ``q_sweep_mismatch`` (2.83 %, worst sample, CI).
   * - 26
     - Noise had 4 % of margin: 76.9 uVrms at ff_hot against 80.
     - Yield
     - The folded follower with degenerated copies of its bias (its share at ff_hot fell from 33.9 to about 17.8 uV), and both capacitors and the VDTA currents 1.15 times larger (23 pF, a unit of 1.94 nA).
     - Row ``noise`` (67.8 uVrms at ff_hot at worst, CI).
   * - 27
     - VCM carried the unused outputs' signal currents, up to about 10 nA at the 1 % THD swing, and the benches fed it through 10 kohm from an ideal source.
     - An unspecified pin
     - ``make vcm-impedance`` steps VCM's source impedance. It found the spread of f0 over the Q codes at 5 % at 250 kohm and the Q law past 10 % above about 70 kohm, so the unused outputs now go to a node of their own, held by a second instance of the follower from VCM, and VCM drives only gates. The datasheet states the largest impedance, and the channel and THD benches drive VCM through it.
     - ``make vcm-impedance`` (on 1f5d8f7: at 1 Mohm f0 moves 0.1 % and Q at code 0 by 1 % against 10 kohm at tt, ss_cold and ff_hot; at 10 Mohm the Q law's error passes 10 %); rows ``main_gain`` and ``thd`` with VCM through 1 Mohm (CI).
   * - 28
     - The routes between cells and the nets across the schematic blocks carried no wire load, and the channel's comment said that the drawn cells held them.
     - Optimistic phase margin and f0
     - The ALPIQ floor plan (``doc/floorplan.md``) places the cells at their drawn sizes. Each route gets 0.1 fF/um of its length in ``ip/alpiq_channel.spice``, and the DACs' gate lines and the buffer's inner nets get the same inside their netlists.
     - Every channel row; ``buffer_loop`` (row ``buffer_phase_margin``) with the buffer's inner loads.
   * - 29
     - ``thd.py`` did not check that the channel was alive, ``channel.sp`` checked only that two amplitudes were positive, and the DAC sweep let VOUT sit at VDD.
     - A dead corner could pass a row
     - ``thd.py`` bounds the fundamental at VOUT (5 to 30 mV) and VOUT's level against VCM (0.05 to 0.4 V below). ``channel.sp`` bounds the input and output swings and VOUT's level, and fails unless two windows agree within 0.5 mV and 1 %. The DAC sweep bounds VCM - VOUT to 0.05 to 0.4 V.
     - ``test_script_fails_on_a_dead_channel`` (four cases) in ``tests/test_thd.py``. The channel bench with IREF at 0.5 nA in a scratch copy fails with "output swing out of bounds". A scratch copy of the DAC deck with VOUT tied to VDD fails the model bench's check.
   * - 30
     - ``make bp`` failed on a fresh clone until ``make layout`` had run.
     - A newcomer cannot start
     - Every bench target of the Makefile builds the netlists and layouts first.
     - The README's two commands on a clean clone.
   * - 31
     - The loop test passed its worst file last, so ``results[-1]`` in place of ``min`` passed, and the DAC INL test planted its error in one output of three.
     - A check that cannot fail
     - The loop test runs in both orders, and a 0.75 LSB error is planted in each of IBF1, IBF2 and IFQ in turn.
     - ``test_loop_steps_report_the_smallest_margin[worst_first]`` fails with ``results[-1]``. ``test_dac_inl_reads_an_error_in_each_output[ibf1]``, ``[ibf2]`` and ``[ifq]`` each fail when that output is dropped from the INL loop.
   * - 32
     - The cascoded follower variant has less room than the delivered one: its node that drives the shunt must lie in a 0.09 V window against a 0.25 V spread.
     - Blocked the follower fix
     - The folded variant only (finding 24), with its shunt at 0.28 to 0.44 V of VSG.
     - ``buffer_dc`` at every corner: the PMOS source keeps 0.28 V or more below VDD and the sink 0.21 V or more above VSS at the worst step (design notes).
   * - 35
     - The CPU budget left out what the plan adds: four times every strip's area would make the channel 1.8 to 3.5 times slower.
     - Blocked CI
     - Only the strips on IBF grow, to 2 um, and the reference copy and the fold sinks reach it with fewer strips: 940 devices a stage instead of 780, where the diode and tail alone at 64 segments with 1 um copies would have been 1036. The hold follower and the new fault run on short benches.
     - ``.ci/run`` of 3a1805d: 23 min 49 s and 168.8 CPU minutes on 8 cores, the README's run-time table; bp at tt 15.4 CPU s against 14.0, the channel 234 s against 234 s (design notes).
   * - 36
     - The noise target, the doublet and the current limit could not all hold: 72 uV by scaling alone needed 2.14 times C and IB, and 46 dB of dynamic range 1.97 times.
     - A budget contradiction
     - The doublet is struck. 72 uV comes from the single pairs, with a quieter follower and 1.15 times C and IB. The dynamic range stays a listed stretch miss: 44.7 dB at ff_cold; by scaling, 46 dB needs C and the VDTA and DAC currents 1.35 times larger again, about 0.95 uA at tt, past the 0.9 uA target.
     - Rows ``noise`` and ``supply_current`` (0.792 uA at tt, CI); the stretch row ``dynamic_range`` (44.7 dB at ff_cold, CI).
   * - 37
     - The Q law was claimed at every f0 code; its row named no reference.
     - A false claim
     - Stated at the 2 kHz code only; the row names Q at code 7.
     - No bench: ``qsweep`` runs at F = 9.
