# Real-number model of the column

`rtl/column_model.sv` stands in for the column's analog part wherever the controller is simulated
without transistors. It takes the controller's `phases`, `row_slot` and `row_enable` exactly as the
column does and answers with `cmp_high` and `cmp_low`. At each phase edge the model reads the control
word, works out which configuration each block is in, and applies that configuration's charge
equation. So a controller that sequences a switch wrongly gets a wrong result from the model too.

## Stages

Voltages are absolute, with VCM = 0.85 V and Vr = 0.4 V. The bench gives only the difference
COLR - COLS of each row, and the model places the two lines symmetrically about VCM.

| Stage | Equation in the model | Error terms |
|---|---|---|
| accumulator, phi1 with acc_n | Cf reset, P = VCM | |
| accumulator, phi2 of an active slot | P += (1 + gain_error_hN) (first - second sample) / (2H) + offset_hN / H | gain_error_hN, offset_hN for height code N |
| adder X (A or B), entering ph4 | out = VCM + (1 + e12) (Vin1 - Vin2) + (1 + e3) (Vin3 - VCM) + offset + ref + curvature (out_ideal - VCM)^2 + noise | e12 = adder_X_gain_error_12, e3 = adder_X_gain_error_3, offset = adder_X_offset_v, ref = adder_X_reference_p_v or adder_X_reference_n_v when ph2 took VREFP or VREFN (zero for VCM), curvature = adder_X_curvature_per_v, with out_ideal = Vin1 - Vin2 + Vin3 |
| every amplifier output | clipped to output_low_v .. output_high_v | swing |
| comparators, rising cmp_lat | cmp_high = level - VCM > trip_high_v, cmp_low = level - VCM > trip_low_v | trip points |

A term linear in the output level would only repeat the two gains, so the level term is a
curvature about VCM. Adder B's two inputs are the same node (u), so its two gains cannot be told
apart, and its block run fits one gain that both names carry. No settling term is modelled: no set
of the adder deck left a residual that follows the output step at any corner, and a shortfall that
depends on the level alone is carried by the gains and the curvature.

Each adder samples Vin1 in ph1, its reference (VREFP, VCM or VREFN) in ph2 and Vin3 in ph3, from
whichever input the control word selects. The comparator level is (P + r)/2 with cmp_pr, (VCM + r)/2
with cmp_zr, u with cmp_uu and r with cmp_rr. The offset of a plane is spread over its H active slots,
so a full plane carries offset_hN whatever the slot count. Outside ph4 an adder output sits at VCM,
and in ph2 at VCM + (Vin1 - Vin2)/2, as C2 = 2 C1 makes it.

Noise is a seeded Gaussian sequence (xorshift32 and Box-Muller) added to each adder output as it
enters ph4, 17 samples a conversion counting adder B's clearing output r_0. Referred to T, their
variances add up to 0.25 + sum over k of (4^-k + 4^-(k+1)) = 0.667 times noise_rms_v squared, and
noise_rms_v is sized so that this equals the estimate from the noise bench. We put the
accumulator's share there too, so the model's noise is right in total but spread evenly over the
cycles.

## Interface

| Item | Kind | Use |
|---|---|---|
| phases, row_slot, row_enable | input | the controller's outputs, unchanged |
| cmp_high, cmp_low | output | latched decisions |
| PARAMETER_FILE | string parameter | read at time 0 when set |
| set_line(slot, difference_v) | task | COLR - COLS of the pixel in row slot |
| set_noise(enable, seed) | task | noise on or off, and a new seed |
| load_parameters(path) | task | reads a parameter file |
| residue() | function | r_8 after the final decision, in volts, for the unquantized figure |

Without a file the model is ideal: no gain or offset errors, trip points at VCM +/- Vr/4, outputs
limited only by the rails, no noise.

## Parameter file

One `name value` pair a line, and `#` starts a comment. Every one of the names below must be given
exactly once, and anything else (an unknown name, a second value, text after the number) stops the
simulation with a fatal error.

| Name | Unit | Source |
|---|---|---|
| gain_error_h0 .. gain_error_h3 | fraction | accumulator, full-scale plane against its delivered line differences |
| offset_h0 .. offset_h3 | V at P | accumulator, zero-weighted plane |
| adder_a_gain_error_12, adder_a_gain_error_3 | fraction | model adder deck, adder A, least-squares fit over its 18 sets |
| adder_a_offset_v, adder_a_reference_p_v, adder_a_reference_n_v | V | the same fit: offset with VCM taken in ph2, and the extra term with VREFP or VREFN |
| adder_a_curvature_per_v | 1/V | the same fit, quadratic in the output level about VCM |
| adder_b_* | as for adder A | model adder deck, adder B's own sets, both inputs on one node |
| trip_high_v, trip_low_v | V from VCM | comparator trip bisection |
| output_low_v, output_high_v | V | amplifier in inverting unity gain through 10 GOhm, swept across both rails: where its gain from the summing node falls below 100 V/V |
| noise_rms_v | V rms | noise estimate, residue_lsb_rms scaled as above |

`tools/model_parameters.py` writes the file from block runs at the corner that signoff gives: the
accumulator bench's circuit over a zero and a full-scale plane at each height code that the bench
needs, the model's adder deck, the comparator trip bench, the noise bench and a transient ramp of
the amplifier. The drawn cells come from their extracted netlists. The accumulator bench loads P with
adder A and both comparators, driven by the controller's own phases, so that P sees the column's load
only in the phases where the column gives it.

The model's adder deck (benches/model_adder.sp) runs adder A and adder B side by side with the bias
and a load amplifier. Five sets pass first, while the cascode gates settle, then 18 are measured.
Adder A meets outputs of 0.45, 0.85 and 1.25 V with each of VCM, VREFP and VREFN, and each pair twice
with another split of Vin1 - Vin2 against Vin3. Adder B has both inputs on one node, with outputs of
0.45, 0.55, 0.85, 1.15 and 1.25 V at every reference. Each set prints its inputs, reference and output
as measured at the end of the phase that samples them, and the fit prints the rms it leaves (about
0.1 mV at tt and ff_hot, 0.2 mV at ss_cold). The fit refuses sets that do not cross every reference
with three common levels, or that give adder B two different inputs. Identical inputs read 0.15 to
0.5 mV apart at ss_cold depending on the set before, which the model does not carry.

## Benches

| Bench | What runs | Figure |
|---|---|---|
| ramp | block runs, then a ramp of T from -136 to +136 LSB at 8 points a code, at height codes 0 and 3, after a calibration, noise off | inl_lsb: worst distance of the code transitions from the line through the first and last, over both heights; the run fails unless it crosses all 255 transitions at each height |
| haar | block runs, then a 32 x 32 synthetic image (tests/cases/haar_image.py), low and high coefficients of each vertical pair at H = 2 and +/-15/16, after a calibration, noise on | psnr_db against the exact transform, with 120 LSB (a full-scale coefficient) as the peak |
| agree | block runs, then the transistor column and the model on zero, random1 and full_positive at H = 4 and on +15/16 at full scale at H = 1 after a zero-weighted conversion at H = 1, with the transistors' delivered line differences, model noise off | delta_lsb: worst difference of the unquantized error (F - F_0)/8 - T/LSB, each vector against the zero-weighted conversion of its height; error_h1_lsb, the transistors' rounded error at H = 1, with the unquantized one beside it |
| offset | one transistor zero-weighted conversion per mismatch sample, then the model carrying that sample's unquantized result | calibrated_lsb: mean output code of 64 conversions of a zero-sum image after a calibration, noise on |

The ramp reaches 136 LSB with one pixel beyond the column's input range, because the model has no
such limit and every code must be crossed. The ramp also prints transition_error_lsb, the worst
distance from the ideal transitions at c - 1/2 LSB, which includes the accumulator's gain error. The
calibration is the controller's own: after reset and after each change of height it runs sixteen
zero-weighted conversions and holds the sum of their raw words as its offset word.
`benches/model_bench.sv` marks those conversions in its list, stops if the controller calibrates in
any other conversion, and checks the word against the raw words it read.

The offset bench reads its sample's raw word R and r_8 at the end of phase 97, and forms the
unquantized zero-weighted result F_0 = R - d_f + 2 (r_8 - VCM)/Vr. Its post step has no corner
header to run block decks with, so it takes the block terms of the typical corner from
`tests/cases/model_terms_tt.txt`, which `tools/model_parameters.py` wrote and which must be written
again whenever a block changes. It moves offset_h2 until the model's zero-weighted result equals F_0
within 0.01 eighth-LSB units; where F_0 falls in a step of the model's transfer (a comparator
decision changes there, and the adders' weights differ by a few hundredths of a unit), it halves the
bracket eight times and takes the nearer side if that lies within 0.1 unit, and fails otherwise. It
calibrates with the noise at the noise row's bound of 0.25 LSB rms, and
converts an image whose weighted sum is zero but whose partial products are large (slots 0 and 1 at
0.7 V and +8/16, slots 2 and 3 at 0.8 V and -7/16, so P_k is +175, -200, -200 and -200 mV). Dark
pixels would not do, because with every difference zero the decisions and levels are those of the
calibration. Nothing of the sample but its offset reaches the model. A test plants a term on every
addition that takes VREFP: +2 mV moves the image by 0.28 LSB and leaves the calibration exactly where
it was, and +4 mV moves it by 0.57 LSB, over the row's 0.5 LSB. No zero-sum image gives VREFP enough
weight for +2 mV to pass 0.5 LSB (0.44 LSB at most), so the test of the row's bar plants +4 mV.

## Results

These come from the CI run of commit 945ec73 (`.ci/run` on a clean clone). The block runs use the
extracted adder, amplifier, preamplifier and comparator and the schematic accumulator, bias and
drivers. CPU times were taken with every core busy.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| ramp.inl_lsb (255 of 255 transitions at H = 1 and 8) | 0.332 | 0.488 | 0.232 | at most 1 |
| ramp.transition_error_lsb | 0.375 | 0.5 | 0.5 | |
| agree.delta_lsb | 0.149 (full_positive) | 0.031 (full_positive_h1) | 0.364 (random1) | at most 0.5 |
| haar.psnr_db | 51.59 | 51.08 | 50.80 | at least 40 (stretch) |
| offset.calibrated_lsb, 16 mismatch samples | 0.016 to 0.156 | | | at most 0.5 |

| Vector (agree) | Model error (LSB) | Transistor error (LSB) |
|---|---|---|
| random1, tt | -0.246 | -0.125 |
| full_positive, tt | -0.195 | -0.046 |
| full_positive_h1, tt | -0.156 | -0.176 |
| random1, ss_cold | -0.338 | -0.343 |
| full_positive, ss_cold | -0.180 | -0.190 |
| full_positive_h1, ss_cold | -0.159 | -0.189 |
| random1, ff_hot | -0.098 | -0.462 |
| full_positive, ff_hot | -0.196 | -0.477 |
| full_positive_h1, ff_hot | -0.198 | -0.229 |

The model now follows the transistors within 0.15 LSB at tt and 0.03 LSB at ss_cold. Before the
column benches started from the reset state, every signal conversion of the transistor column read
about +0.4 LSB at tt that no block run showed, and the model missed by 0.68 LSB there. At ff_hot the
transistors read about 0.3 LSB more negative than the model on the two H = 4 vectors, and not on the
H = 1 one; no block run at ff_hot shows this yet.

| Adder terms (gains in %, the rest in mV, curvature in mV/V^2) | tt | ss_cold | ff_hot |
|---|---|---|---|
| adder A: e12, e3 | -0.399, -0.291 | -0.596, -0.484 | -0.334, -0.237 |
| adder A: offset, VREFP, VREFN, curvature | -2.566, +0.063, +0.076, +0.52 | -2.120, +0.005, +0.028, -0.63 | -3.289, +0.072, +0.133, +0.16 |
| adder B: e (both gains) | -0.362 | -0.554 | -0.295 |
| adder B: offset, VREFP, VREFN, curvature | -2.530, +0.267, -0.178, +0.32 | -2.242, +0.301, -0.080, +0.15 | -3.280, +0.269, -0.064, -0.01 |
| rms left by the fit, A and B (mV) | 0.112, 0.134 | 0.196, 0.239 | 0.102, 0.103 |

| Bench, one corner | Block runs (CPU-s) | Model or transistor part (CPU-s) |
|---|---|---|
| ramp | about 760 (accumulator 3 conversions 615 to 651, adder 79 to 105, comparator 34 to 52, swing 5) | about 10 in Icarus |
| haar | about 500 (accumulator 2 conversions 257 to 275, adder 101 to 119, comparator 40 to 46, swing 5 to 8, noise 58) | about 11 in Icarus |
| agree | about 650 (accumulator 3 conversions 502 to 515) | about 930 for the five transistor conversions |
| offset, per sample | none | a few seconds in Icarus, after the transistor conversion |

The accumulator's block run carries adder A and both comparators since it loads P as the column
does, which made it about four times as costly as with a fixed 300 fF.
