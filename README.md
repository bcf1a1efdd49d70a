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
 dual memory, native        +--------------------+  P   +-----------+  u   +-----------+
 followers)   COLR -------->| sign unit, x c[k]  |----->| adder A   |----->| adder B   |--+ r
              COLS -------->| accumulator Cs, Cf |   +->| u=P+r-d1Vr|      | r=2u-d2Vr |  |
                            +--------------------+   |  +-----------+      +-----------+  |
                                                     +--------------------------------------+
          (P + r)/2, u, r_8 --> two auto-zeroed comparators at VCM +/- Vr/4 --> d1, d2, d_f --> controller
          constant-gm bias with start-up; switch drivers with break-before-make; VREFP, VCM, VREFN from the chip
```

## Results

RESULTS_TABLE

## Running it

```
make build && make bench-column CORNER=tt     # set-up (vectors, controller harness) and the main bench
make test                                     # pytest of the measurement scripts and the controller smoke test
```

`.ci/run` installs the Debian packages it needs (make, python3-numpy, python3-pytest,
python3-matplotlib), builds, runs `make test`, and then `signoff run` on every configuration in
`signoff/`. The project needs these tools, which the machine provides: ngspice 45 with d_cosim and
Icarus Verilog (ivlng), Yosys with read_slang, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the
sign-off command. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands on the pending list (`signoff/pending`), which
CI prints.

| Make target | What it does |
|---|---|
| `build` | column, accumulator and offset vectors from `tests/cases/`, and the controller harness for d_cosim |
| `test` | pytest of `tools/`, and the controller smoke testbench in Icarus |
| `bench-NAME` | one bench at one corner (`CORNER=tt`, `ss_cold` or `ff_hot`) through `signoff sim` |
| `signoff` | the whole sign-off run |
| `ci` | `.ci/run` |

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit per block, and the column top `col_column` |
| `rtl/` | the SystemVerilog controller and its build rules |
| `benches/` | ngspice decks of the sign-off rows and the block benches, the bench pixel and the d_cosim harness |
| `tools/` | measurement scripts (post-processing of the column and offset benches) and the vector generator |
| `tests/` | pytest of `tools/`, the controller smoke test, and the vectors in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design failures |
