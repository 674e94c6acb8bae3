# ALPIQ at the crossings of the corner ranges

The locked corners pair slow transistors with cold and the low supply, fast ones with hot and the high supply, and the passives with the transistors. These four corners cross them. You run them with `make crossings`, outside CI (about 55 minutes on one core); `runs/crossings.toml` holds them, and each bench writes into `build/crossings/BENCH.CORNER`.

| Corner | MOS | Supply | Temperature | Resistors, capacitors |
|---|---|---|---|---|
| ff_hot_low_supply | ff | 1.08 V | 70 C | bcs |
| ss_cold_high_supply | ss | 1.32 V | 0 C | wcs |
| ss_cold_fast_passives | ss | 1.08 V | 0 C | bcs |
| ff_hot_slow_passives | ff | 1.32 V | 70 C | wcs |

Every figure below comes from one run of the `make crossings` benches on the netlists of commit 1f5d8f7 with the Q DAC's 12-segment input diode (the four corners side by side, one bench at a time each): the VDTA stage and the capacitor extracted from their layouts, the DACs and the followers from the schematic, and `vdta_dc` from the schematic (`--schematic`), because it probes devices. The limits beside each bench are those of the locked corners, for comparison; nothing here is signed off.

## Band-pass at the 2 kHz code (bp)

| Figure | ff_hot_low_supply | ss_cold_high_supply | ss_cold_fast_passives | ff_hot_slow_passives |
|---|---|---|---|---|
| f0 (Hz) | 1878.0 | 2077.2 | 2479.3 | 1576.6 |
| Q | 1.021 | 0.984 | 0.990 | 1.015 |
| Peak gain (dB) | -0.869 | -1.117 | -1.135 | -0.846 |
| bp offset (mV) | 0.473 | -0.097 | -0.185 | 0.544 |

## Tuning range (tune)

| Figure | ff_hot_low_supply | ss_cold_high_supply | ss_cold_fast_passives | ff_hot_slow_passives |
|---|---|---|---|---|
| f0 at F = 0 (Hz), at most 500 | 186.1 | 206.2 | 246.4 | 156.7 |
| f0 at F = 63 (Hz), at least 8000 | 12243 | 13442 | 15884 | 10374 |
| Q at F = 0 | 0.986 | 0.980 | 0.986 | 0.972 |
| Q at F = 63 | 1.056 | 0.973 | 0.990 | 1.044 |

## DAC codes (dac_codes)

| Figure | ff_hot_low_supply | ss_cold_high_supply | ss_cold_fast_passives | ff_hot_slow_passives |
|---|---|---|---|---|
| f0 DAC INL (LSB), at most 0.5 | 0.195 | 0.040 | 0.038 | 0.232 |
| Q DAC INL (LSB), at most 0.5 | 0.122 | 0.436 | 0.366 | 0.062 |
| Unit current (nA) | 1.916 | 1.948 | 1.926 | 1.941 |
| IBF1 at F = 0 over the unit | 0.992 | 0.998 | 0.998 | 0.991 |
| f0 DAC supply current (nA) | 171.7 | 162.4 | 160.7 | 175.4 |
| Q DAC supply current (nA) | 40.5 | 39.5 | 38.9 | 41.6 |

## Output buffer (buffer_dc, buffer_loop)

| Figure | ff_hot_low_supply | ss_cold_high_supply | ss_cold_fast_passives | ff_hot_slow_passives |
|---|---|---|---|---|
| V(XD) - V(OUT) at VCM - 0.12 V (V) | 0.490 | 0.561 | 0.413 | 0.638 |
| V(XD) - V(OUT) at VCM (V) | 0.381 | 0.453 | 0.305 | 0.528 |
| V(XD) - V(OUT) at VCM + 0.12 V (V), at least 0.1 | 0.272 | 0.344 | 0.197 | 0.419 |
| VDD - V(XD), smallest step (V) | 0.286 | 0.434 | 0.459 | 0.259 |
| OUT at VCM - 0.12 V (V) | 0.304 | 0.325 | 0.208 | 0.423 |
| OUT at VCM (V) | 0.411 | 0.432 | 0.315 | 0.531 |
| Gain at 2 kHz (dB) | -0.977 | -0.923 | -0.985 | -0.911 |
| Supply current (nA) | 147.0 | 114.6 | 154.0 | 114.0 |
| Phase margin, worst step (deg), at least 45 | 71.7 | 62.7 | 60.2 | 75.0 |
| Loop gain at DC, smallest step (dB), at least 20 | 46.4 | 70.3 | 69.8 | 37.6 |
| Crossover, worst step (kHz) | 56.5 | 57.2 | 93.4 | 32.1 |

## VDTA bias (vdta_dc, schematic)

| Figure | ff_hot_low_supply | ss_cold_high_supply | ss_cold_fast_passives | ff_hot_slow_passives |
|---|---|---|---|---|
| Smallest VDS - VDSsat (mV), at least 0 | 42.4 | no figure | 39.5 | 42.5 |
| Smallest diode VGS (UT), at least 5 | 5.12 | no figure | 14.04 | 5.13 |
| Fold source VSD (UT) | 5.38 | no figure | 5.64 | 5.38 |
| Slope factor n | 1.301 | no figure | 1.260 | 1.288 |

## What failed

- **vdta_dc at ss_cold_high_supply** found no operating point in this run as in the earlier one: source stepping and the transient start both failed. Its node sets come from the ss_hot solution, which carries the locked corners but not this one. The channel itself converges there (bp and tune above), so this is the block bench's start, not the circuit.
- **dac_codes at ss_cold_high_supply** failed in an earlier run: at several codes the start from the last code's solution failed and the bench fell back to the steps from 27 C, as it should, but the note that said so carried ngspice's error lines, and signoff fails a command that prints them. The note now names the failed run's log instead.
- **buffer_dc at ff_hot_slow_passives** left 0.055 V of headroom at the top of bp's swing, and **buffer_loop at ss_cold_fast_passives** 3.8 dB of loop gain at the bottom of it, with the follower that set XD from VSS; the folded follower above meets both.
