# Multiplying readout column (SKY130, 1.8 V)

This is the readout column of an industrial machine-vision sensor. It returns the 8-bit signed
weighted sum of up to eight pixels of one image column, 52,000 times a second, with each pixel
weighted by a sign and a 4-bit magnitude. Multiplication, accumulation and quantization happen in
one algorithmic conversion. A switched-capacitor accumulator forms one partial product per
coefficient bit, and a cyclic multiplying ADC built from two ratio-independent four-phase
three-input adders adds each partial product to its residue with the right binary weight while it
quantizes, with 1.5-bit redundant decisions. The scheme follows "Focal-Plane Algorithmically-Multiplying
CMOS Computational Image Sensor" (Nilchi, Aziz, Genov), sections IV and VI.

```
 bench pixel (8 rows,          column (circuits/, SKY130 1.8 V)                          controller (rtl/)
 photodiode, 2 memories,    +--------------------+  P   +-----------+  u   +-----------+
 followers)   COLR -------->| sign unit, x c[k]  |----->| adder A   |----->| adder B   |--+ r
              COLS -------->| accumulator Cs, Cf |   +->| u=P+r-d1Vr|      | r=2u-d2Vr |  |
                            +--------------------+   |  +-----------+      +-----------+  |
                                                     +--------------------------------------+
          (P + r)/2, u, r_8 --> two auto-zeroed comparators at VCM +/- Vr/4 --> d1, d2, d_f --> controller
          constant-gm bias with start-up; switch drivers with break-before-make; VREFP, VCM, VREFN from the chip
```

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit 64f89a0 (2026-12-21,
`signoff run signoff/column.toml`). The amplifiers, adders, preamplifiers and comparators are
simulated from their extracted layout (capacitance only), and the bias, the accumulator and the
drivers from their schematics with estimated wire loads. The noise is an estimate from .noise,
because ngspice has no periodic noise analysis. Items still open stand in `signoff/pending` with
their reasons.

| Row | Limit | Worst (where) | Status |
|---|---|---|---|
| error_typical: weighted-sum error at tt | at most 1.5 LSB | 0.28 LSB, 0.36 before rounding | met |
| error: weighted-sum error, every corner | at most 1.5 LSB | 0.86 LSB (ff_hot), 0.48 before rounding (ff_hot) | met |
| input_range | at least 0.8 V | 0.873 V (ss_cold) | met |
| residue_range | at least 0.8 V | 0.843 V (ss_cold) | met |
| power, without the pixel model | at most 150 uW | 104.2 uW (tt) | met |
| amp_dc_gain, each adder in every phase, loaded as in the column | at least 66 dB | 70.02 dB (ff_hot, 105 C) | met |
| amp_phase_margin, each adder in every phase, loaded as in the column | at least 60 deg | 61.96 deg (ss_cold, -40 C, phase 3) | met |
| stability, accumulator and preamplifier loops | at least 60 deg | 67.0 deg (ff_hot, -40 C); phi2 at H = 8 70.1 deg (ss_cold, -40 C) | met |
| startup, bias current after supply ramps | 0.95 to 1.05 | 0.99993 (ss_cold, 105 C); level settled within 0.1 mV 9.2 us after the ramp | met |
| noise at the residue (estimate from .noise) | at most 0.25 LSB rms | 0.209 LSB (ff_hot) | met |
| offset_uncalibrated, 16 mismatch samples (stretch) | none | 0.375 to 0.625 LSB (tt) | measured |
| offset_calibrated, 16 mismatch samples, zero-sum image (model with the controller) | at most 0.5 LSB | 0.156 LSB (tt) | met |
| inl, full ramp at H = 1 and 8, all 255 transitions (model) | at most 1 LSB | 0.375 LSB (ss_cold) | met |
| model_agreement, model against transistors, H = 4 and H = 1 | at most 0.5 LSB | 0.308 LSB (ff_hot); 0.094 at tt, 0.055 at ss_cold | met |
| haar_psnr, one-level Haar transform (model, stretch) | at least 40 dB | 50.8 dB (ff_hot) | met |
| logic_bench, controller's self-checking bench (Icarus) | no failure | 0 of 284 and 289 checks (start-up wait 0 and 2) | met |
| logic_reset, unknown controller outputs after reset (Icarus) | none | 0 | met |
| flow_violations, routed on sky130hd (OpenROAD) | none | 0 | met |
| flow_setup_slack, slow and fast corners, 5 % derate | at least 0 ns | 56.21 ns | met |
| flow_hold_slack, slow and fast corners, 5 % derate | at least 0 ns | 0.161 ns | met |
| error_h1, +15/16 at full scale at H = 1 (project row) | at most 1.5 LSB | 0.22 LSB, 0.23 before rounding (ff_hot) | met |
| error_full, full-scale sums (project row) | at most 1.5 LSB | 0.24 LSB (tt), 0.24 before rounding (ff_hot) | met |
| error_random, random signed sums (project row) | at most 1.5 LSB | 0.52 LSB (tt), 0.40 before rounding (ff_hot) | met |
| accumulator_gain, 8 mismatch samples (project row) | at most 0.37 LSB | 0.362 LSB (tt) | met |
| comparator_trip, 16 mismatch samples (project row) | at most 50 mV | 3.9 mV (tt) | met |
| offset_drift, -40 and 105 C against 27 C (project row) | at most 1 LSB | 0.375 LSB (tt, 105 C) | met |
| amp_dc_gain_fast_low_supply (project row) | at least 66 dB | 65.55 dB (ff, 1.62 V, 105 C; adder B, phase 4, R at 1.276 V) | open |
| amp_phase_margin_fast_low_supply (project row) | at least 60 deg | 61.18 deg (ff, 1.62 V, -40 C, phase 3) | met |
| amp_phase_margin_typical_low_supply (project row) | at least 60 deg | 61.70 deg (tt, 1.62 V, -40 C, phase 3) | met |
| amp_gain_swing_tt, _ss_cold, _ff_hot: gain 30 mV beyond the column's settled extremes (project rows) | at least 66 dB | 70.13, 70.79 and 68.04 dB (105, -40 and 105 C) | met |
| adder_error of the drawn adder, own configuration (project row) | at most 0.73 mV | 2.46 mV (ss_cold) | open |

The column's configuration ends SIGNOFF OPEN in that run: the project row
amp_dc_gain_fast_low_supply, which amp_ac now reads with each adder loaded as the column loads it,
is missed at 105 C, where the comparators' open low-Vt PMOS switches leak into R, and stands in the
pending list. The drawn preamplifier, comparator and amplifier each end SIGNOFF PASS in a
configuration of their own (DRC, LVS and one row on the cell alone, at the three corners). The drawn
adder passes DRC and LVS but misses its own row, so its configuration ends SIGNOFF OPEN. The planted
faults (a start-up device cut off from the bias, a missing via on the amplifier output, a controller
that no longer recalibrates on a height change, and a bias device with its width and length
swapped, which the model's ramp catches) are caught. A conversion took 209 to 240 CPU-seconds with every core busy,
over the 100-second goal, and the CI run took 90 min 35 s on eight cores and 516.9 CPU-minutes, over
its 30-minute and 180-CPU-minute aims, so a two-core machine could not finish it within CI's two
hours. The pending list carries both.

## Running it

```
apt-get install -y make python3-numpy python3-pytest python3-matplotlib klayout && make build && make bench-column CORNER=tt
make test
```

The first line installs the Debian packages, builds the vectors, the controller harness and the
drawn cells, and runs the main bench (the bench pixel, the whole column and the controller at tt,
four conversions, about fifteen minutes). The second runs pytest of the measurement scripts and the
controller smoke testbench in Icarus.

`.ci/run` installs the same Debian packages, builds, runs `make test`, and then `signoff run` on
every configuration in `signoff/`, and prints the open items, its wall time and the CPU time of its
child processes. The project needs these tools, which the machine provides: ngspice 45 with d_cosim
and Icarus Verilog (ivlng), Magic and Netgen, KLayout with its Python module, the SKY130 PDK under
`$PDK_ROOT`, and `signoff`, the sign-off command. The last line of `signoff run` is its verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the pending
list (`signoff/pending`), which CI prints.

| Make target | What it does |
|---|---|
| `build` | vectors and bench-pixel exposures from `tests/cases/`, the controller harness for d_cosim, the model bench for Icarus, and the drawn cells (`layout`) |
| `layout` | GDS of col_preamp, col_comp, col_amp and col_adder in `build/gds/`, drawn by `tools/layout.py` from the schematics' sizes |
| `test` | pytest of `tools/`, and the controller smoke testbench in Icarus |
| `rtl-bench` | the controller's self-checking bench with the column's real-number model in Icarus (the rtl bench of the logic rows) |
| `bench-NAME` | one bench at one corner (`CORNER=tt`, `ss_cold` or `ff_hot`) through `signoff sim` |
| `mismatch-column` | the random signed sums over 8 mismatch samples at tt, outside CI (about 110 CPU-minutes) |
| `column-heights` | sums at H = 1, 2 and 8 on transistors at the three corners, outside CI (about 50 CPU-minutes a corner); its bench is kept in `benches/heights.toml`, outside `signoff/`, so that CI does not run it |
| `signoff` | the whole sign-off run of the column |
| `ci` | `.ci/run` |

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit per block, and the column top `col_column` |
| `rtl/` | the SystemVerilog controller, the real-number column model and their build rules |
| `benches/` | ngspice decks of the sign-off rows and the block benches, the bench pixel and the d_cosim harness |
| `tools/` | measurement scripts, the vector generator, the drift bench, the layout script and the plot scripts |
| `tests/` | pytest of `tools/`, the controller smoke test and self-checking bench, the vectors and model parameters in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the column's configuration, the locked limits, the drawn cells' configurations and the pending list |
| `doc/` | datasheet, design review, design failures and plots |
