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
| adder A, entering ph4 | u = VCM + (1 + adder_a_gain_error)(Vin1 - Vin2 + Vin3 - VCM) + adder_a_offset_v + noise | finite gain, offset, noise |
| adder B, entering ph4 | r = VCM + (1 + adder_b_gain_error)(Vin1 - Vin2 + Vin3 - VCM) + adder_b_offset_v + noise | finite gain, offset, noise |
| every amplifier output | clipped to output_low_v .. output_high_v | swing |
| comparators, rising cmp_lat | cmp_high = level - VCM > trip_high_v, cmp_low = level - VCM > trip_low_v | trip points |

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
| adder_a_gain_error, adder_b_gain_error | fraction | adder, slope of a line fitted to its six settled sets |
| adder_a_offset_v, adder_b_offset_v | V | adder, intercept of the same line |
| trip_high_v, trip_low_v | V from VCM | comparator trip bisection |
| output_low_v, output_high_v | V | amplifier in inverting unity gain through 10 GOhm, swept across both rails: where its gain from the summing node falls below 100 V/V |
| noise_rms_v | V rms | noise estimate, residue_lsb_rms scaled as above |

`tools/model_parameters.py` writes the file from block runs at the corner that signoff gives: the
accumulator bench's circuit over a zero and a full-scale plane at each height code (eight conversions
in one run), the adder bench, the comparator trip bench, the noise bench and a DC sweep of the
amplifier. The drawn cells come from their extracted netlists. Both adders take the one adder run,
since they are the same cell with the same load.

## Benches

| Bench | What runs | Figure |
|---|---|---|
| ramp | block runs, then a ramp of T from -129 to +128 LSB at 8 points a code, at height codes 0 and 3, after a calibration, noise off | inl_lsb: worst distance of the code transitions from the line through the first and last, over both heights |
| haar | block runs, then a 32 x 32 synthetic image (tests/cases/haar_image.py), low and high coefficients of each vertical pair at H = 2 and +/-15/16, after a calibration, noise on | psnr_db against the exact transform, with 120 LSB (a full-scale coefficient) as the peak |
| agree | block runs, then the transistor column and the model on the zero, random1 and full_positive vectors with the transistors' delivered line differences, model noise off | delta_lsb: worst difference of the unquantized error (F - F_0)/8 - T/LSB |
| offset | one transistor zero-weighted conversion per mismatch sample, then the model with that sample's raw offset | calibrated_lsb: mean output code of 64 zero-weighted conversions after a calibration, noise on |

The ramp reaches 128 LSB with one pixel at up to 0.86 V, beyond the column's input range, because
the model has no such limit and every code should be crossed. The ramp also prints
transition_error_lsb, the worst distance from the ideal transitions at c - 1/2 LSB, which includes
the accumulator's gain error. The calibration is the controller's own: after reset and after each
change of height it runs sixteen zero-weighted conversions and holds the sum of their raw words as
its offset word. `benches/model_bench.sv` marks those conversions in its list, stops if the
controller calibrates in any other conversion, and checks the word against the raw words it read.

The offset bench's model is ideal apart from the sample's raw offset, which sits at P, and the
noise, which is set at the noise row's bound of 0.25 LSB rms. Its post step has no corner header, so
it cannot run the block decks.

## First results

These come from `signoff sim` runs of single benches on the first model; the CI run of commit
67a4524 gave the same figures (agree 0.679 at tt, offset_calibrated 0 to 0.141 LSB over its 16
samples). The block runs use the extracted adder, amplifier, preamplifier and comparator and the
schematic accumulator, bias and drivers. CPU times were taken on a shared machine.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| ramp.inl_lsb | 0.327 | 0.347 | 0.220 | at most 1 |
| ramp.transition_error_lsb | 0.75 | 3.75 | 0.375 | |
| agree.delta_lsb | 0.678 (random1) | 0.576 (random1) | 0.395 (full_positive) | at most 0.5 |
| haar.psnr_db | 51.06 | 45.07 | 50.74 | at least 40 (stretch) |
| offset.calibrated_lsb, 2 mismatch samples | 0.047, 0.094 | | | at most 0.5 |

| Vector (agree) | Model error (LSB) | Transistor error (LSB) |
|---|---|---|
| random1, tt | -0.216 | +0.462 |
| full_positive, tt | -0.112 | +0.356 |
| random1, ss_cold | -0.411 | +0.164 |
| full_positive, ss_cold | -0.459 | -0.180 |
| random1, ff_hot | -0.111 | -0.277 |
| full_positive, ff_hot | -0.220 | +0.175 |

The model misses the agreement at tt and ss_cold. At tt the transistors read +0.36 to +0.62 LSB on
every signal conversion of either sign (the column bench shows the same on all its vectors), and no
block run that the model draws on shows such a term. The accumulator's full plane is within 0.05 %
of its line differences at H = 4, and the six adder sets lie within 0.2 mV of a line. At ss_cold the
accumulator run gives -0.36 % at H = 4, which puts the model's full-scale sum 0.28 LSB below the
column's.

The transition error at ss_cold is the accumulator at H = 1, whose full plane comes out 2.7 % low
(0.52 % at tt). The ramp there reaches only 250 of the 255 transitions. At H = 2 the plane is 1.2 %
low at ss_cold, which costs the Haar bench 6 dB against tt. H = 8 is within 0.06 % at every corner
measured.

| Bench, one corner | Block runs (CPU-s) | Model or transistor part (CPU-s) |
|---|---|---|
| ramp | about 180 (accumulator 3 conversions 90, adder 42, comparator 37, swing 5) | 41 to 54 in Icarus |
| haar | 150 (accumulator 2 conversions 42, adder 34, comparator 34, swing 5, noise 36) | 11 in Icarus |
| agree | 145 to 150 | 606 to 626 for the three transistor conversions, 1 in Icarus |
| offset, per sample | none | 1.5 in Icarus, after the transistor conversion |

Over three corners the model benches add about 55 CPU-minutes, 30 of them in agree's transistor
conversions.
