# ALPIQ datasheet

ALPIQ is one channel of a band-pass filter bank for a hearing-aid or acoustic-sensing chip on IHP SG13G2. It is a second-order band-pass biquad of two voltage differencing transconductance amplifiers (VDTAs) and two grounded 23 pF MIM capacitors, biased from nanoampere current DACs. You tune its centre frequency with a 6-bit code and its Q with a 4-bit code, and a change of Q leaves f0 in place. It draws about 0.79 uA from 1.2 V.

This guide is for you if you place one channel on a chip: what to connect, how the codes set f0 and Q, what the channel does over the corners, and how to simulate it in a chip-level simulation with its real-number model.

## Block diagram

```
 IREF ─► f0 DAC ─┬─ IBF1 ─► VDTA1  one stage      VP=VCM  VN=bp  ─► ZP ─► lp ── C1 ── VSS
  F5..F0         │                 ZN ─► hold
                 ├─ IBF2 ─► VDTA2  first stage  VP=lp   VN=VIN ─► ZP ─► bp ── C2 ── VSS
                 │                 second stage bp against VR=VCM, XN ─► bp; ZN, XP ─► hold
                 ├─ IFQ ──► Q DAC (Q3..Q0) ─► IBS of VDTA2
                 ├─ IBUF ─► output buffer: bp ─► VOUT (2 pF)
                 └─ IHOLD ► hold follower: VCM ─► hold
```

The circuit is the VDTA band-pass biquad of "Electronically Tunable Resistorless Mixed Mode Biquad Filters" (Yeşil and Kaçar, Radioengineering, 2013), Section 2, eq. 8 to 10, with the input on V2. Each VDTA stage is a weak-inversion complementary floating current source with folded, cascoded outputs, because output conductance at the integrating nodes pulls f0 and Q ("Tunable Universal Filter with Current Follower and Transconductance Amplifiers and Study of Parasitic Influences", Jeřábek, Šotner and Vrba, Journal of Electrical Engineering, 2011, Sections 5 and 6).

## Pins

| Pin | Kind | Connect to |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V; the channel is specified from 0 to 70 C |
| VIN | analog input, gate only | the signal, DC at VCM, 30 mVpp nominal |
| VCM | reference input, gate only | VDD/2 from the chip's reference, free of supply ripple, with a source impedance of at most 1 Mohm (below) |
| IREF | current input, sunk | 50 nA from a source of high output impedance |
| F5 to F0 | static digital | the f0 code, VSS or VDD |
| Q3 to Q0 | static digital | the Q code, VSS or VDD |
| VOUT | analog output | the next stage, up to 2 pF; DC about 0.19 V below VCM at tt |

VCM is VDTA1's VP, the damping stage's reference and the hold follower's input, and it drives only gates. The stages' unused outputs (ZN of both VDTAs, XP of VDTA2) return their signal currents through a node of their own, `hold`, which a second follower holds about 0.19 V below VCM, so VCM's source impedance no longer feeds the outputs' currents back on the inputs. What is left is the capacitive current of the input devices' gates. Drive VCM through at most 1 Mohm: at 10 Mohm Q at code 0 rises to 9.24 at tt and 9.56 at ff_hot, and the Q law's error passes its 10 %.

| VCM source impedance | f0, Q code 7, tt / ss_cold / ff_hot | Q at code 0, tt / ss_cold / ff_hot | f0 spread over Q codes 0, 7, 15, tt / ss_cold / ff_hot | THD, Q code 7 / 0, tt | VCM's ripple, Q code 7 / 0, tt |
|---|---|---|---|---|---|
| 10 kohm (the benches' fixture) | 2009.4 / 2037.0 / 1918.8 Hz | 8.41 / 8.23 / 8.69 | 0.21 / 0.92 / 0.12 % | 0.654 / 4.21 % | 0.0002 / 0.0005 mV |
| 1 Mohm | 2010.4 / 2038.1 / 1920.5 Hz | 8.49 / 8.30 / 8.77 | 0.33 / 1.03 / 0.24 % | 0.655 / 4.21 % | 0.016 / 0.052 mV |
| 10 Mohm | 2020.3 / 2048.3 / 1928.2 Hz | 9.24 / 8.99 / 9.56 | 1.48 / 2.17 / 1.32 % | 0.670 / 4.22 % | 0.158 / 0.509 mV |

These come from `make vcm-impedance` (`signoff sim runs/vcm_impedance.toml`, benches vcm_response and vcm_distortion) on commit 1f5d8f7, at tt, ss_cold and ff_hot for the AC and at tt for the distortion transients (Q code 0 for 10 ms, each checked for settling), with the extracted VDTA stage and capacitor and the schematic DACs and followers. The channel and THD benches drive VCM through 1 Mohm. Before the hold node, the unused outputs went to VCM, and 250 kohm already spread f0 over the Q codes by 5.5 % (design notes).

## Codes

With gm1 and gm2 for the two integrating stages and gq for the damping stage,

    bp/VIN = -s (gm2/C2) / (s^2 + s gq/C2 + gm1 gm2/(C1 C2))
    f0 = sqrt(gm1 gm2/(C1 C2))/(2 pi)      Q = sqrt(gm1 gm2 C2/C1)/gq      peak gain at bp = gm2/gq

Each stage's gm is IB/(2 n UT) in weak inversion, and the f0 DAC gives each integrating stage IB = (F+1) Iu, so

    f0 = (F + 1) Iu / (4 pi n UT C)  = (F + 1) x about 200 Hz at tt
    Q  = 8/(Q + 1)

with Iu = 1.94 nA from IREF = 50 nA (the model bench's DAC sweep at tt, schematic DACs), n = 1.28 and C = 23 pF at tt. F = 9 is the 2 kHz code and code 0 keeps one unit on, so the channel is never off. Q code 0 gives Q = 8, code 7 gives Q = 1 and code 15 gives Q = 0.5. At the 2 kHz code Q follows 8/(Q+1) within 10 % at every corner (the departure of Q under Electrical characteristics); toward the highest f0 codes it rises above the law at the high-Q codes, such as Q code 0. Part of that rise is the Q DAC's loss of gain at F = 63 (design notes). The peak gain at bp equals Q, and VOUT follows bp through the buffer's gain of about 0.88 (-1.1 dB).

f0 follows 1/(n UT C) over the corners: it is lowest at ss_hot and highest at ff_cold for a given code. The channel is untrimmed.

The damping stage is sized for 1.5 to 126.5 nA. Codes with (F+1)(Q+1) below 7 or above 512 take it outside that range, where its headroom is not guaranteed at the corners. Every Q code is inside at the 2 kHz code, and Q code 7 is inside at every f0 code.

## Electrical characteristics

Every figure comes from `.ci/run` on a clean clone of commit 3a1805d (23 min 49 s on 8 cores), which runs `signoff run` on `signoff/alpiq.toml` and, where named, on `signoff/vdta_first.toml`, `signoff/cint.toml` and `signoff/vdta_bias.toml`, and is written into this table by `doc/results.py`; the circuits and benches of that commit are those of this datasheet. "Extracted" means the VDTA stages and the capacitors from their extracted layouts, with the DACs and both followers from the schematic and estimated wire loads; "model" means the real-number model. Typical is tt (1.2 V, 27 C); minimum and maximum are over the five corners tt, ss_hot (1.08 V, 70 C), ff_cold (1.32 V, 0 C), ss_cold (1.08 V, 0 C) and ff_hot (1.32 V, 70 C), with the corner that gives each.

<!-- characteristics: written by doc/results.py -->
| Parameter | Condition | Min | Typ | Max | Limit | View |
|---|---|---|---|---|---|---|
| f0 at the 2 kHz code | F = 9, Q code 7 | 1599.7 Hz (ss_hot) | 2009.4 Hz | 2440.0 Hz (ff_cold) | 1800 to 2200 Hz at tt | extracted |
| f0 at the lowest code | F = 0 | 158.2 Hz (ss_hot) | 199.6 Hz | 239.7 Hz (ff_cold) | at most 500 Hz | extracted |
| f0 at the highest code | F = 63 | 10337 Hz (ss_hot) | 13056 Hz | 15904 Hz (ff_cold) | at least 8000 Hz | extracted |
| Q at the top setting | Q code 0, F = 9 | 8.21 (ss_cold) | 8.35 | 8.56 (ff_cold) | at least 3.4 | extracted |
| Departure of Q from 8/(Q+1) | all 16 Q codes, F = 9, against 8/(Q+1) times Q at code 7 | 3.84 % (ss_cold) | 4.88 % | 5.95 % (ff_cold) | at most 10 % | extracted |
| Spread of f0 over the Q codes | all 16 Q codes, F = 9 | 0.19 % (ss_hot) | 0.21 % | 0.92 % (ss_cold) | at most 5 % | extracted |
| Gain VOUT/VIN at 2 kHz | 30 mVpp, F = 9, Q code 7, from a supply ramp | -2.23 dB (ss_hot) | -1.19 dB | -1.02 dB (ff_hot) | -4 to 2 dB | extracted |
| VOUT below VCM | DC, F = 9, Q code 7 | 0.141 V (ff_hot) | 0.182 V | 0.216 V (ss_cold) |  | extracted |
| THD at VOUT | 30 mVpp at 2 kHz, F = 9, Q code 7 | 0.44 % (ss_hot) | 0.65 % | 0.79 % (ss_cold) | at most 1 % | extracted |
| Output noise | 100 Hz to 20 kHz, F = 9, Q code 7 | 55.4 uVrms (ss_cold) | 60.1 uVrms | 67.8 uVrms (ff_hot) | at most 80 uVrms | extracted |
| Supply current | F = 9, Q code 7, IREF included |  | 0.792 uA |  | at most 1.0 uA, tt | extracted |
| PSRR | 100 Hz, F = 9, Q code 7 | 48.3 dB (ff_cold) | 50.1 dB | 63.3 dB (ss_hot) | at least 40 dB (stretch) | extracted |
| Buffer loop phase margin | 2 pF, input over bp's swing | 61.2 deg (ss_cold) | 67.2 deg | 74.5 deg (ff_cold) | at least 45 deg | schematic |
| Buffer headroom V(XD) - V(OUT) | input over bp's swing | 0.19 V (ss_hot) | 0.31 V | 0.42 V (ff_cold) | at least 0.1 V | schematic |
| Buffer DC loop gain | input over bp's swing | 44.8 dB (ff_hot) | 62.6 dB | 69.9 dB (ss_cold) | at least 20 dB | schematic |
| f0 DAC INL | all 64 codes | 0.038 LSB (ss_cold) | 0.079 LSB | 0.23 LSB (ff_hot) | at most 0.5 LSB | schematic |
| Q DAC INL | all 16 codes | 0.062 LSB (ff_hot) | 0.27 LSB | 0.37 LSB (ss_hot) | at most 0.5 LSB | schematic |
| Model against transistors, BP peak | F = 0, 3, 9, 21, 42, 63 at Q code 7; Q codes 0, 15 at F = 9 | 1.1 % (ff_hot) | 1.6 % | 2.0 % (ss_cold) | at most 5 % | model |
| Model against transistors, Q | the same codes | 1.3 % (ss_hot) | 1.6 % | 2.1 % (ss_cold) | at most 3 % | model |
| Model against transistors, peak gain | the same codes | 0.10 dB (ss_hot) | 0.13 dB | 0.17 dB (ss_cold) | at most 0.5 dB | model |
| Model's 2 kHz code | F = 9, Q code 7 |  | 2008.0 Hz |  | 1800 to 2200 Hz at tt | model |
| Input at 1 % THD | 2 kHz, F = 9, Q code 7 | 33.6 mVpp (ff_cold) | 37.1 mVpp | 46.2 mVpp (ss_hot) |  | model |
| Dynamic range | 1 % THD output over the output noise | 44.7 dB (ff_cold) | 45.5 dB | 45.8 dB (ff_hot) | at least 46 dB (stretch) | model and extracted |
| Capacitor | one cint at 1 kHz | 20.719 pF (ff_cold) | 23.000 pF | 25.283 pF (ss_hot) | 20.7 to 25.3 pF; 22.54 to 23.46 pF at tt | extracted |
| VDTA stage slope factor | gm at 15 nA against IB/(2 n UT) | 1.260 (ss_cold) | 1.269 | 1.286 (ff_hot) | 1.1 to 1.6 | extracted |
| VDTA headroom | smallest VDS - VDSsat, 1.5 and 126.5 nA | 29.3 mV (ff_cold) | 40.7 mV | 52.2 mV (ss_hot) | at least 0 mV | schematic |
| VDTA diode bias | smallest diode VGS at 1.5 nA | 5.13 UT (ff_hot) | 9.79 UT | 14.0 UT (ss_cold) | at least 5 UT | schematic |
| f0 spread from mismatch | 30 fixed-seed samples, tt, F = 9 |  | 1.53 % sigma/mean |  | at most 4 % | extracted |
| f0 shift over Q codes 0, 7, 15 under mismatch | 30 samples, tt, worst sample |  | 2.83 % |  | at most 5 % | extracted |
<!-- characteristics: end -->

f0 at the 2 kHz code is the Q sweep's case at Q code 7, which is the bp bench's circuit, at every corner. The dynamic range takes the model's 1 % THD point and the transistors' noise from `.noise` at the same corner. The transistors' own distortion transients reach 1 % THD at 37.23 mVpp at tt, with 60.2 uVrms of noise a dynamic range of 45.48 dB (`make dynamic-range`, outside CI, with the VDTA stage from the schematic and VCM through 1 Mohm, on commit 3a1805d), a check on the model's point in the table.

## Start-up and settling

The channel needs no start-up circuit: it starts from the supply ramp with every bias set by IREF. After a supply ramp of 200 us with the input held at VCM, VOUT comes within 1 mV of its final level, and stays there, after the times below. At high Q the loop rings at f0 with a time constant of 2Q/w0 (1.3 ms at Q code 0 and 2 kHz), so allow for the longer time before you use the output.

| Q code | Settling within 1 mV, tt | ss_cold | VOUT's swing about its level on the way, tt |
|---|---|---|---|
| 7 (Q = 1) | 2.7 ms | 2.6 ms | 37 mVpp |
| 0 (Q = 8) | 15.0 ms | 14.9 ms | 596 mVpp |

These come from `make settling` (`signoff sim runs/settling.toml settling`) at tt and ss_cold on commit 3a1805d, on the extracted VDTA stage and capacitor with the schematic DACs and followers, at the 2 kHz code. The channel bench itself measures from 4 ms on, at Q code 7.

## f0 under mismatch

The f0_sigma row judges 30 fixed-seed mismatch samples, which leave a wide interval on the true spread. `make mismatch JOBS=8` runs 200 samples of the same bench, outside CI, and gives the spread with its two-sided 95 % confidence interval from the chi-square distribution.

<!-- mismatch: written by doc/mismatch.py -->
From `make mismatch` on 3a1805d (extracted VDTA stages and capacitors, schematic DACs and followers, tt, F = 9, Q code 7).

| Samples | Mean f0 | sigma/mean | 95 % interval of sigma/mean |
|---|---|---|---|
| 200 | 2005.5 Hz | 1.64 % | 1.49 to 1.81 % |
| first 30, the seeds of CI | 2009.0 Hz | 1.53 % | 1.22 to 2.05 % |
<!-- mismatch: end -->

## Curves

Each plot is drawn by `doc/plots.py` from the bench outputs of the same CI run. `make plots` redraws all five from the last `make signoff`.

![BP response at F = 0, 9 and 63](bp_response_tt.png)

![Q sweep at the 2 kHz code](qsweep_tt.png)

![f0 against code](f0_law.png)

![THD against input amplitude, model](thd_model_tt.png)

![Output noise density](noise_tt.png)

## Layout

The VDTA stage and the capacitor are drawn by `layout/vdta.py` and `layout/cint.py` and are clean in the kit's KLayout DRC deck and in LVS (signoff's Magic and netgen in `signoff/vdta_first.toml` and `signoff/cint.toml`, and the kit's KLayout LVS with the project's LU.b and wide-metal check in `signoff/layout.toml`). The channel uses three copies of the stage (VDTA1, and VDTA2's two stages) and two of the capacitor.

| Cell | Size | Area | Copies | Area in the channel |
|---|---|---|---|---|
| `vdta_first` | 83.0 x 70.28 um | 5833 um^2 | 3 | 17500 um^2 |
| `cint` | 139.45 x 139.45 um | 19446 um^2 | 2 | 38893 um^2 |
| Drawn core | | | | 56392 um^2 (0.056 mm^2) before placement |

The f0 DAC, the Q DAC and the output buffer are not drawn yet; their figures come from the schematic with the estimated wire loads of the ALPIQ floor plan (`doc/floorplan.md`), which also places the drawn cells.

![VDTA stage](vdta_layout.png)

![Capacitor](cint_layout.png)

## Real-number model

`model/alpiq_channel.sv` is a timed real-number SystemVerilog model of the channel for chip simulations. It integrates the two node equations of the biquad in fixed steps (parameter `STEP_NS`, in ns; 500 steps a period of f0 keep f0 within 0.2 %). Each stage's current is IB tanh(v/(2 n UT)), clipped at the fold limit, less its output conductance, plus the stage's transcapacitances from its inputs to its outputs, which lower the loop's damping by a fixed share of gm and so show most at high Q. The unused outputs of the stages drive the channel's hold node, which no stage input sees, so the stages see VCM itself whatever its source impedance. The damping stage's bias follows the Q DAC's ratio at the Q code and its change with the DAC's input current over the f0 codes. VOUT follows a cubic fit of the buffer's DC curve about VCM (level, gain, square and cube terms), not a gain and a level. Its ports are the channel's: `VIN`, `VCM`, `IREF`, `VDD`, `VSS` and `VOUT` as `real`, `F[5:0]` and `Q[3:0]` as buses. Outside 1.08 to 1.32 V, at a code with an unknown (x or z) bit or one that its parameter file does not hold, or without IREF, it holds its nodes and VOUT at VSS and reports the cause with `$warning`, once each time it arises.

The model leaves out:

- noise: the dynamic range takes the transistors' noise from `.noise` in the same bench;
- the supply's effect inside 1.08 to 1.32 V: the parameters are taken at the corner's supply, and VDD only turns the model on and off;
- the stages' own even-order distortion: each stage's curve is odd about its offset, so even harmonics come only from the buffer's square term and the offsets;
- the buffer's frequency response, which lifts the transistors' response towards the top of the band; the model's f0 falls about 1 % below the transistors' at F = 63 (table below);
- start-up: both nodes start at VCM once the supply, the codes and IREF are valid (the channel's own start-up from a supply ramp is the channel bench's).

The model includes `alpiq_parameters.svh`, which you make for a corner with

    make model CORNER=tt

and find in `build/signoff/alpiq.sim.model/spec/model/tt/`; a whole `make signoff` leaves the files of all five corners in `build/signoff/alpiq/spec/model/`. The bench sweeps both DACs over every f0 and Q code (the same sweep gives the rows f0dac_linearity and qdac_linearity), takes each stage's large-signal curve at five bias currents, its output conductances and transcapacitances, the node capacitances and the buffer's curve from block simulations of the same netlists at that corner, adds the estimated wire loads of lp and bp from the channel's netlist, and then compares the model with the transistors' AC at F = 0, 3, 9, 21, 42 and 63 with Q code 7 and at Q codes 0 and 15 with F = 9: on f0 (row model_f0), on Q (row model_q) and on the peak gain from VIN to VOUT (row model_gain). It takes about 8 CPU minutes at tt and 12 at ss_cold.

The electrical characteristics give the three comparisons at every corner. At tt and at ss_cold the largest error of each lies at F = 63 (the bench's log of `signoff sim signoff/alpiq.toml model` at both corners, on the sources of this datasheet: the model against the extracted VDTA stages and capacitors with the schematic DACs and followers), where the buffer's frequency response, which the model leaves out, lifts the transistors' response.

    make model_typical

makes the parameters of the 2 kHz code alone (F = 9, Q code 7) in `build/signoff/alpiq.sim.model_typical/spec/model_typical/tt/`, in under a CPU minute at tt: it takes the DAC currents of that code pair, characterises the stage at that pair's biases and runs the model there. Its f0, 2008.0 Hz at tt (model, the `.ci/run` of 3a1805d), is the row model_f0_typical. With that file the model warns at any other code.

Compile with Icarus Verilog:

    iverilog -g2012 -I RUN_FOLDER -o channel.vvp model/alpiq_channel.sv YOUR_BENCH.sv

`model/alpiq_channel_tb.sv` is the bench that the sign-off uses.

## Unmet and stretch rows

The figures of these rows at every corner are in the electrical characteristics above, and `signoff/pending` gives each worst figure from the same run.

| Row | Limit | What was done |
|---|---|---|
| dynamic_range (stretch) | at least 46 dB | 44.7 dB at ff_cold (model). The 23 pF capacitors and the quieter follower raised it from 43.3 dB; by scaling, 46 dB needs C and the VDTA and DAC currents 1.35 times larger again, about 0.95 uA at tt, past the 0.9 uA that keeps the supply row's margin. A 1:4 multi-tanh doublet gave 49.3 dB but 85 to 104 uVrms of noise against 80, so the single pairs stay |

`signoff/pending` holds this row.
