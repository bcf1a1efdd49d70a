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

Every figure below comes from one CI run of `.ci/run` on a clean clone (`signoff run signoff/column.toml`, commit 04f416c, 2026-12-19), on the schematics with estimated wire loads. Nothing is drawn or extracted yet, and the noise is an estimate from .noise because ngspice has no periodic noise analysis. Items still open stand in `signoff/pending` with their reasons.

| Row | Limit | Worst (where) | Status |
|---|---|---|---|
| error_typical: weighted-sum error at tt | at most 1.5 LSB | 0.62 LSB (tt) | met, schematic |
| error: weighted-sum error, every corner | at most 1.5 LSB | 0.96 LSB (ss_cold) | met, schematic |
| input_range | at least 0.8 V | 0.818 V (ss_cold) | met, schematic |
| residue_range | at least 0.8 V | 0.817 V (ss_cold) | met, schematic |
| power, without the pixel model | at most 150 uW | 96.4 uW (tt) | met, schematic |
| amp_dc_gain, every phase and temperature | at least 66 dB | 69.7 dB (ff_hot, 105 C) | met, schematic |
| amp_phase_margin | at least 60 deg | 71.1 deg (ff_hot, -40 C) | met, schematic |
| stability, every other loop | at least 60 deg | 60.8 deg (ss_cold, 105 C) | met, schematic |
| startup, bias current after supply ramps | 0.95 to 1.05 | 0.99994 (ss_cold, 105 C) | met, schematic |
| noise at the residue (estimate from .noise) | at most 0.25 LSB rms | 0.170 LSB (ff_hot) | met, schematic |
| offset_uncalibrated, 16 mismatch samples (stretch) | none | 9.9 to 10.4 LSB (tt) | measured, schematic |
| accumulator_gain, 8 mismatch samples (project row) | at most 0.37 LSB | 0.29 LSB (tt) | met, schematic |
| offset_calibrated, inl, model_agreement, haar_psnr | | | not built (model) |
| logic_bench, logic_reset, flow_* | | | not built |

The column converts nine vectors at each corner (tests/cases/column_vectors.csv): a zero-weighted conversion whose raw word is written back as the offset word, one bright pixel with dark neighbours at +/-15/16, three random signed four-pixel sums, the two full-scale sums at +/-15/16, and two sums at +/-8/16 with force_mid set, which drive the adders to +/-Vr. One conversion takes 150 to 200 CPU-seconds at tt, which is over the two-minute goal (see doc/failures.md), and the CI run took 33.5 minutes on eight cores, over its 30-minute aim.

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
| `build` | vectors and bench-pixel exposures from `tests/cases/`, the controller harness for d_cosim, and the drawn cells (`layout`) |
| `layout` | GDS of col_preamp, col_comp, col_amp and col_adder in `build/gds/`, drawn by `tools/layout.py` from the schematics' sizes |
| `test` | pytest of `tools/`, and the controller smoke testbench in Icarus |
| `bench-NAME` | one bench at one corner (`CORNER=tt`, `ss_cold` or `ff_hot`) through `signoff sim` |
| `mismatch-column` | the random signed sums over 8 mismatch samples at tt, outside CI (about 80 CPU-minutes) |
| `signoff` | the whole sign-off run of the column |
| `ci` | `.ci/run` |

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit per block, and the column top `col_column` |
| `rtl/` | the SystemVerilog controller and its build rules |
| `benches/` | ngspice decks of the sign-off rows and the block benches, the bench pixel and the d_cosim harness |
| `tools/` | measurement scripts, the vector generator, the drift bench, the layout script and the plot scripts |
| `tests/` | pytest of `tools/`, the controller smoke test, the vectors in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the column's configuration, the locked limits, the drawn cells' configurations and the pending list |
| `doc/` | datasheet, design review, design failures and plots |
