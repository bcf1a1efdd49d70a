# Multiplying readout column: datasheet

## Operation

The column computes T = g * sum over v of C_v * dV_v, where dV_v = V(COLR) - V(COLS) is the
difference that pixel v delivers on the two column lines (positive for light), C_v = s_v m_v / 16
is its coefficient (sign s_v, magnitude m_v = 0 to 15), and g = 1/(2H) for a kernel of H = 2^h rows.
Four pixels at 0.8 V fill the residue range at H = 4. One LSB is 2 Vr / 256 = 3.125 mV with
Vr = VREFP - VCM = 0.4 V, and the 8-bit result D = round(T / LSB) is saturated to -128..127 after
the calibrated offset is removed.

A conversion takes 100 periods of the 5.2 MHz phase clock (19.2 us), whatever the coefficients.

1. Four bit planes, 17 phases each. In plane k the accumulator samples every active slot v < H in
   two phases (phi1, phi2) and adds (Cs/Cf) s_v c_v[k] dV_v to its output P, where c_v[k] is bit k
   of m_v, most significant first. The sign unit swaps the order in which COLR and COLS reach Cs,
   and a zero bit samples COLR in both phases. Slots at or beyond H stay idle. The last phase of a
   plane holds P_k for the adders.
2. Eight cycles of the two adders. Cycle k forms u_k = P_k + r_(k-1) - d1_k Vr in adder A and
   r_k = 2 u_k - d2_k Vr in adder B, with r_0 = VCM and P_k = 0 for k > 4. Each adder is the
   ratio-independent four-phase three-input adder, so its sum does not depend on C2/C1 or on the
   amplifier's input level.
3. Two auto-zeroed comparators at VCM +/- Vr/4 decide d1 on (P_k + r_(k-1))/2, d2 on u_k and a
   final d_f on r_8. The controller forms R = sum (2 d1_k + d2_k) 2^(9-k) + d_f in eighth-LSB
   units and D = round((R - OFS/16) / 8).

The redundancy of the 1.5-bit decisions means that a comparator error up to Vr/4 (100 mV at the
comparator input) moves the residues but leaves R exact, so the comparators need no trim. The only
capacitor ratio that sets the gain is Cs/Cf of the accumulator.

## Ports

| Port | Type | Description |
|---|---|---|
| VDDA, VSSA | supply | 1.62 to 1.98 V |
| VREFP, VCM, VREFN | analog in | 1.25, 0.85 and 0.45 V from the chip's reference, sampled only |
| COLR, COLS | analog in | reset and signal lines of the column, 0.25 V to VDDA - 0.1 V |
| acc_*, a_*, b_*, cmp_* | digital in | 39 switch controls from the controller, 1 closes the switch group |
| CMP_HIGH, CMP_LOW | digital out | 1 when the sensed value is above VCM + Vr/4 (CMP_HIGH) or above VCM - Vr/4 (CMP_LOW) |

| Controller port | Width | Description |
|---|---|---|
| clk, rst_n | 1, 1 | 5.2 MHz phase clock, active-low asynchronous reset |
| sign, magnitude, height | 8, 32, 2 | coefficients of the eight slots (slot v's magnitude in bits 4v+3..4v, sign bit 1 for negative) and the height code, latched at phase 0 |
| force_mid | 1 | test input that forces d1 of cycle 1 to 0 |
| cmp_high, cmp_low | 1, 1 | comparator decisions, registered at the rising edge after the latch phase |
| phases | 39 | switch controls in the order of `col_column`'s control ports |
| row_slot, row_enable | 3, 1 | row address of the active slot, held through both of its phases |
| result, result_valid | 8, 1 | D and its one-clock strobe in phase 99 |
| raw | 12 | R of the last conversion |
| offset_load, offset_in, offset | 1, 17, 17 | offset word in R units with four fractional bits, written in phase 99 only |
| calibrating | 1 | high under reset, from reset release to the end of the start-up calibration, and through every later calibration |
| recalibrate | 1 | requests a calibration, which starts with the next conversion |

Under reset the controller holds the three amplifiers in unity feedback with their input plates
on VCM, so the first conversion after reset starts from a settled state.

## Start-up

Reset must be held for at least 10 us once VDDA is up. The start-up bench ramps the supply in 1 us
and in 1 ms and reads the time after the ramp until the amplifiers' unity-feedback level stays
within 0.1 mV of its final value, at most 9.2 us (ff_hot, -40 C, 1 us ramp). After that the column
is ready at reset release, and the controller starts its calibration with the first conversion. The
first valid result is strobed at the 1,700th rising clock edge after reset release (sixteen
calibration conversions and one more, 326.9 us at 5.2 MHz). A system that writes a stored offset
word at the end of conversion 0 gets its first valid result at the 200th edge (38.5 us).

The controller has a parameter STARTUP_WAIT, zero in the product, for a number of idle conversion
periods between reset release and the start-up calibration. In them the column is held as under
reset, no result is strobed, no request starts a calibration and no offset write is taken. Requests
that arrive meanwhile (recalibrate, a height change) are served by the start-up calibration, the
first height latched after reset is not a change, and calibrating stays high throughout. The
controller's bench runs with a wait of zero and of two.

## Calibration

The controller removes the column's offset by itself. A calibration is sixteen conversions with
every coefficient and force_mid held at zero, at the latched height. Their raw words are summed
into the offset word, so the word is sixteen times the mean raw offset, and it replaces the old
word at the end of the sixteenth conversion. Results keep their strobe during a calibration and are
formed with the old word, with calibrating high beside them.

A calibration starts with the first conversion after reset, with any conversion whose latched
height differs from the one before (the offset depends on the height code through the
accumulator's charge injection), and with the conversion after a pulse on recalibrate. A new
start in the middle of a calibration begins it again. For example, a system that changes from
h = 3 to h = 0 gets sixteen calibration conversions at h = 0 and then results at h = 0.

A word written through offset_load is taken only while result_valid is high, and it ends a
calibration in progress. It also wins over a height change or a request at the same boundary, so
a system that keeps one word per height can switch heights without waiting for a calibration.
The transistor benches use this to end the start-up calibration after one zero-weighted
conversion, whose raw word times 16 they write back, and they write the same word again at every
later boundary, so that a change of height in their vector lists starts no calibration.

## Blocks

| Block | Cell | Design |
|---|---|---|
| bias | `col_bias` | beta multiplier (K = 4) on a 58 um high-resistance poly resistor, PMOS units of 64/4, start-up, wide-swing cascode gates (the PMOS one from standard-Vt devices), and a separate PMOS gate for the comparator preamplifiers; 11.8 uA at tt |
| amplifier (x3) | `col_amp` | low-Vt NMOS input 40/1 in weak inversion, NMOS cascode 24/1, standard-Vt PMOS cascode 300/2, PMOS source 256/4 carrying 8 uA, and 2 uA bled into the input drain. Drawn as 189 x 20 um |
| accumulator | `col_accum` | Cs = 100 fF MIM unit behind a 29 kOhm poly resistor from the sign unit, Cf bank of 2 + 2 + 4 + 8 units whose branches each have their own far plate (on VCM with both plates when idle, so an idle branch never loads P), sign unit, switch acc_t that cuts Cs off outside active slots, feedback switch 3 um, Cf near switch 2 um, 220 fF output compensation |
| adder (x2) | `col_adder` | C1 = 200 fF, C2 = 2 x 200 fF, low-Vt transmission gates on mid-rail nodes, and standard-Vt NMOS summing-node switches at 0.15 um, 1.5 um (feedback) and 2.85 um (C2) wide, whose channel charges cancel. Drawn as 71 x 57 um |
| preamplifier (x2) | `col_preamp` | low-Vt NMOS 2/1 with two PMOS bias units, 4.5 uA, auto-zeroed by a switch in `col_comp`. Drawn as 42 x 17 um |
| comparator (x2) | `col_comp` | Ca = Cb = 50 fF, Ct = 25 fF in a common-centroid row with dummies, stored auto-zero reference for the latch, StrongARM latch with PMOS input. Drawn as 117 x 33 um |
| drivers | `col_drv_sum`, `col_drv_tg` | break-before-make buffers, timed in the table below |

The driver bench gives these edges, from the controller's edge to half swing on the switch gate, with
the lightest and heaviest plate loads of the column.

| Corner | Summing-node switch on / off (ns) | Plate switch on / off, heaviest (ns) | Summing-node switch open before the first plate gate moves (ns) |
|---|---|---|---|
| tt | 3.36 / 0.47 | 4.27 / 2.23 | 1.51 |
| ss_cold | 4.39 / 0.66 | 5.64 / 3.88 | 2.88 |
| ff_hot | 3.09 / 0.31 | 3.90 / 1.51 | 0.97 |

## Bench pixel

The benches read the column through a model of the pixel array, eight rows of one column, after the
dual-memory pixel of the first reference (section VI-A). Each pixel has a kit n+/p-well photodiode
(4 x 4 um, 15 fF at 1 V) with an ideal photocurrent source, a reset switch to 1.35 V, two shutter
switches into a reset memory and a signal memory of 50 fF each, and two native 3.3 V followers with
row selects onto the lines COLR and COLS. The pixel runs from a 3.3 V supply of its own, and its
power is not counted.

The exposure is a global shutter that fills the memories of every row before each conversion. It
takes phases 70 to 81 of the conversion before, after the last bit plane, when no row is read.

| Step | Time from the window start |
|---|---|
| both shutters and the reset closed, memories and diode at 1.35 V | 0 |
| reset shutter opens, the reset memory holds | 0.4 us |
| diode reset opens, exposure starts on diode and signal memory | 0.5 us |
| signal shutter opens, the signal memory holds | 2.0 us |
| diode reset closes again until the next window | 2.1 us |

The memories are fixed 50 fF capacitors rather than kit MIM capacitors. A MIM memory moved the line
difference for one photocurrent by 13 % between ss_cold and ff_hot with its capacitor corner, which
pushed the full-scale sums past the output range at ff_hot. With fixed memories the pixel_response
bench gives 0.79, 0.80 and 0.82 V of line difference for 40 nA at ss_cold, tt and ff_hot, and 10 to
14 mV for a dark pixel. The vectors give photocurrents in nA (tests/cases), and the column
benches measure the delivered difference on the lines.

## Results

The figures come from the CI run of commit 64f89a0 (`.ci/run` on a clean clone, 2026-12-21). The
amplifiers, adders, preamplifiers and comparators are simulated from their extracted layout
(capacitance only), and the bias, the accumulator and the drivers from their schematics with
estimated wire loads. The corners are tt (27 C, 1.8 V), ss_cold (-40 C, 1.62 V, high R and C) and
ff_hot (105 C, 1.98 V, low R and C). The noise is an estimate from .noise. The column benches run
without device bypass, with the KLU solver and the XSPICE trtol at 3 (see the design failures); the
same conversions differ by up to a few tenths of an LSB between solver settings, so the unquantized
figures carry that much numerical uncertainty.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| Weighted-sum error, bright and forced vectors (LSB) | 0.28 | 0.27 | 0.86 | 1.5 |
| Same, before rounding, from the last residue (LSB) | 0.36 | 0.44 | 0.48 | |
| Weighted-sum error, full-scale sums at +/-15/16 (LSB) | 0.24 | 0.13 | 0.22 | 1.5 |
| Same, before rounding (LSB) | 0.18 | 0.15 | 0.24 | |
| Weighted-sum error, random signed sums (LSB) | 0.52 | 0.28 | 0.27 | 1.5 |
| Same, before rounding (LSB) | 0.13 | 0.31 | 0.40 | |
| Weighted-sum error, +15/16 at full scale at H = 1 (LSB) | 0.18 | 0.03 | 0.22 | 1.5 |
| Same, before rounding (LSB) | 0.14 | 0.26 | 0.23 | |
| Span of pixel differences in met conversions (V) | 0.888 | 0.873 | 0.903 | 0.8 at ss_cold |
| Span of adder outputs in met conversions (V) | 0.874 | 0.843 | 0.909 | 0.8 at ss_cold |
| Settled accumulator output P, lowest and highest (V) | 0.431, 1.271 | 0.438, 1.264 | 0.422, 1.279 | |
| Settled adder A output u, lowest and highest (V) | 0.433, 1.271 | 0.439, 1.261 | 0.422, 1.277 | |
| Settled adder B output r, lowest and highest (V) | 0.416, 1.290 | 0.428, 1.272 | 0.396, 1.305 | |
| Amplifier gain at the swing rows' levels, worst temperature (dB) | 70.13 | 70.79 | 68.04 | 66 |
| Raw offset of the zero-weighted conversion in the column bench (LSB) | 0.5 | 0.125 | 0.375 | |
| Power from VDDA and the references (uW) | 104.2 | 66.2 | 192.5 | 150 at tt |
| Amplifier DC gain, each adder loaded as in the column, worst phase, level and temperature (dB) | 70.87 | 70.99 | 70.02 | 66 |
| Amplifier phase margin, each adder loaded as in the column, worst phase, level and temperature (deg) | 62.7 | 62.0 | 62.1 | 60 |
| Least phase margin of the accumulator and preamplifier loops (deg) | 68.2 | 68.4 | 67.0 | 60 |
| Accumulator phi2 at H = 8, worst temperature (deg) | 72.2 | 70.1 | 71.8 | 60 |
| Bias current after supply ramps over its forced value | 1.00000 | 0.99993 | 0.99999 | 0.95 to 1.05 |
| Unity-feedback level within 0.1 mV after a supply ramp, worst temperature (us) | 9.0 | 8.9 | 9.2 | |
| Noise at the residue, estimate from .noise (LSB rms) | 0.176 | 0.149 | 0.209 | 0.25 |
| CPU time of one conversion of the column bench, every core busy (s) | 232 | 240 | 227 | |

The extremes are the lowest and highest settled levels over the column bench's four conversions,
and the forced vectors set them. The swing rows of amp_ac hold the amplifier at fixed pairs of
levels (0.387 and 1.321 V at tt, 0.397 and 1.300 V at ss_cold, 0.375 and 1.346 V at ff_hot), which
were 30 mV beyond the extremes of an earlier design. At ff_hot r now reaches 0.395 V, so the low level
there is 20 mV beyond it; the levels have not been moved yet, which the pending list records. Every
row of the specification is met; the project row amp_dc_gain_fast_low_supply is not (see Crossed
corners). The error before rounding meets the 0.5 LSB design aim at every corner and on every vector
set (0.48 LSB at most, ff_hot, bright vector). The
power at ff_hot is over 150 uW because the bias current grows with temperature; the specification
holds power at typical only.

Over mismatch at tt, the raw offset of a single zero-weighted conversion is 0.375 to 0.625 LSB (16
samples), the accumulator's full-scale gain error is 0.060 to 0.362 LSB referred to 120 LSB of
signal (8 samples, limit 0.37 of the project's own, so only 2 % of margin), and the comparators' trip
points lie within 3.9 mV of VCM +/- Vr/4 (16 samples, bound 50 mV). The drift bench converts a
zero-weighted input at tt at -40, 27 and 105 C and reads 0.5, 0.5 and 0.875 LSB, so the raw offset moves by
at most 0.375 LSB from 27 C, against the bound of 1 LSB. The make target `mismatch-column`, which converts the
random signed sums over 8 mismatch samples at tt, was last run on commit 1f53b4c, with an earlier
feedback switch: the error of the 8-bit result was 0.71 to 0.90 LSB over the samples, and 0.33 to
0.52 LSB before rounding, with every sample converting all three sums. It has not been run on the
present design.

The raw offset is calibrated out in operation. With a drift of 0.375 LSB over the temperature range,
a calibration taken at one temperature leaves at most that much at another. The system should
therefore assert recalibrate between frames once the sensor's temperature has moved since the last
calibration.

### Other heights

The agree bench converts +15/16 at full scale at H = 1 against a zero-weighted conversion at H = 1
at every corner (table above). The make target `column-heights` converts a wider set outside CI:
H = 1 at both signs, full scale and mid values, H = 2 sums and differences, and H = 8 random signed
sums and all eight pixels at full scale at both signs, each height against a zero-weighted
conversion of its own. Its bench ran once at each corner, through `signoff sim` outside CI, on the
circuits of commit 945ec73 (schematic
accumulator, bias and drivers, extracted amplifiers, adders, preamplifiers and comparators). Every
vector is within the specification's 1.5 LSB at every corner. The error before rounding passes the
0.5 LSB design aim everywhere except all eight pixels at +15/16 at ff_hot (-0.80 LSB, and -0.49 at
-15/16).
The table gives the error of the 8-bit result in LSB, with the error before rounding in parentheses.

| Vector | tt | ss_cold | ff_hot |
|---|---|---|---|
| full_positive_h1 | 0.18 (-0.21) | 0.10 (-0.37) | 0.22 (-0.26) |
| full_negative_h1 | 0.18 (+0.16) | 0.13 (+0.05) | 0.22 (+0.15) |
| mid_positive_h1 | 0.19 (+0.01) | 0.36 (-0.01) | 0.41 (-0.01) |
| mid_negative_h1 | 0.21 (-0.06) | 0.10 (-0.10) | 0.10 (-0.04) |
| sum_h2 | 0.12 (-0.01) | 0.21 (+0.02) | 0.28 (+0.01) |
| difference_h2 | 0.27 (-0.17) | 0.26 (-0.30) | 0.10 (-0.11) |
| difference_negative_h2 | 0.29 (+0.05) | 0.61 (+0.13) | 0.12 (-0.03) |
| random1_h8 | 0.15 (+0.02) | 0.21 (-0.08) | 0.10 (-0.27) |
| random2_h8 | 0.12 (+0.04) | 0.11 (+0.08) | 0.39 (+0.02) |
| full_positive_h8 | 0.29 (-0.17) | 0.17 (-0.01) | 0.77 (-0.80) |
| full_negative_h8 | 0.29 (+0.09) | 0.16 (+0.19) | 0.24 (-0.49) |

An earlier run at tt on commit b266ff4, before the Cf branches got their own far plates and before
the column benches started from the reset state, also met 1.5 LSB on every vector, with 1.18 LSB
(0.61 before rounding) on full_negative_h1, against 0.18 LSB (0.16) now.

### Model and controller

The real-number model of the column (`rtl/column_model.sv`, described in the model document) takes
its parameters from short block runs at each corner, with the drawn cells extracted. Its figures
come from the same CI run of commit 64f89a0.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| INL of the code transitions, ramp at H = 1 and 8, all 255 transitions crossed (LSB) | 0.283 | 0.375 | 0.273 | 1 |
| Worst distance from the ideal transitions, same ramp (LSB) | 0.375 | 0.5 | 0.375 | |
| Model against transistors, unquantized error (LSB) | 0.094 | 0.055 | 0.308 | 0.5 |
| One-level Haar transform of a 32 x 32 image at H = 2 (dB) | 51.36 | 51.45 | 50.77 | 40 (stretch) |
| Accumulator full-scale gain at H = 1, model's block runs in agree and ramp (%) | -0.104, -0.102 | -0.167, -0.167 | -0.097, -0.095 | 0.15 (budget share) |
| Same at H = 2 (haar), 4 (agree) and 8 (ramp) (%) | -0.126, -0.115, -0.082 | -0.151, -0.129, -0.092 | -0.122, -0.104, -0.084 | 0.15 (budget share) |

After the controller's own start-up calibration, with the model's noise at the noise row's bound,
the mean code of 64 conversions of a zero-sum image with large partial products is 0 to 0.156
LSB over the 16 mismatch samples at tt (limit 0.5), with each sample's unquantized zero-weighted
result carried by the model. At ss_cold the accumulator's full-scale gain at H = 1 (-0.167 %) and
at H = 2 (-0.151 %) is over its 0.15 % share of the error budget; at tt and ff_hot every height is
within it, and the agree and ramp block runs of the same circuit agree within 0.002 %. The pending
list records it, and the transistor column converts +15/16 at H = 1 within 0.22 LSB at every corner.

The controller's self-checking bench passes its 284 checks with no start-up wait and 289 with a wait
of two, with no unknown output after reset, and the controller routes on sky130hd with no violation
(see Controller layout).

## Crossed corners

The locked corners pair slow devices with cold, low supply and high passives, and fast devices with
hot, high supply and low passives. Each block's shortest bench was also run once, outside CI, at the
crossings below. They are (a) ss, 1.62 V, 105 C, (b) ff, 1.62 V, (c) ff, 1.98 V, -40 C, (d) ss,
1.62 V with resistors and capacitors low, and (e) ff, 1.98 V with resistors and capacitors high. The
amplifier, loop and start-up benches sweep -40, 27 and 105 C at (b), (d) and (e), as their rows do,
and the other benches run at 105 C at (b) and at the crossing's own temperature elsewhere (-40 C at
(d), 105 C at (e)). The amp_ac runs are `signoff sim` runs on the circuits of commit fc9dd71, with
each adder loaded and switched as in the column. The loops runs are on commit b2d4e0b (at (a) and
(c) they are the CI run's own temperatures of ss_cold and ff_hot), and the others on commit 9f482d6,
which differs in the accumulator's feedback switch and output capacitor and in the adder's
summing-node switches. The column bench was also run at (b) on
commit b2d4e0b, at 105 C, because the fast pixel drives the forced vectors furthest there. The amplifier and the adder
are extracted and the other blocks are schematics. The adder's error is mostly a fixed offset per addition, which the
calibration removes, and its spread about the mean of six input sets is the figure of its own
configuration. The settling time runs from the start of ph4 until the output stays within 1.5 mV
(half an LSB) of its final value.

| Bench (figure) | (a) | (b) | (c) | (d) | (e) | Limit |
|---|---|---|---|---|---|---|
| amp_ac (dc_gain_db, worst) | 71.28 | 65.55 | 71.65 | 70.40 | 69.84 | 66 |
| amp_ac (phase_margin_deg, worst) | 62.86 | 61.18 | 62.13 | 57.71 | 64.49 | 60 |
| amp_ac (swing gain at the column's extremes plus 30 mV, pair of the matching locked corner) | 71.12 | 51.83 | 70.96 | 69.94 | 69.30 | 66 |
| loops (phase_margin_deg, worst) | 69.27 | 66.53 | 66.98 | 64.48 | 70.12 | 60 |
| column (error_lsb, error_unquantized_lsb) | | 0.60, 0.61 | | | | 1.5 |
| column (r lowest and highest, V) | | 0.403, 1.310 | | | | |
| startup (ibias_ratio, worst) | 0.99993 | 0.99998 | 1.00000 | 1.00000 | 0.99996 | 0.95 to 1.05 |
| comp (trip_error_mv, project bound 50) | 0.20 | 1.76 | 5.27 | 5.27 | 2.93 | 50 |
| comp (decision_ns) | 10.9 | 7.7 | 4.6 | 13.3 | 5.7 | |
| adder (adder_spread_mv, own share 0.73) | 1.42 | 1.44 | 1.68 | 2.05 | 1.34 | |
| adder (adder_error_mv, offset included) | 2.96 | 3.24 | 5.24 | 2.75 | 3.81 | |
| adder (settle_ns) | 168 | 120 | 106 | 115 | 162 | 185 |
| adder (hold_drift_mv over 11 phases) | 1.04 | 1.15 | 0.23 | 0.27 | 0.98 | |
| driver (gap_ns, plate switches off before on, least) | 2.33 | 1.60 | 0.46 | 0.51 | 1.58 | above 0 |
| driver (quiet_ns, summing switch open before plate gates move) | 1.84 | 1.47 | 1.17 | 2.88 | 0.97 | above 0 |

Rows of the project's own run (b) and tt at 1.62 V in CI, each at -40, 27 and 105 C:
amp_dc_gain_fast_low_supply and amp_phase_margin_fast_low_supply at (b), and
amp_phase_margin_typical_low_supply at tt, 1.62 V. With each adder loaded and switched as in the column, phase 3 has the least
margin everywhere, because in phases 1 to 3 no next stage hangs on an adder's output, and its least
value over every crossing of 1.62 and 1.98 V with -40 and 105 C on tt, ss and ff devices is 61.19
degrees (ff, 1.62 V, -40 C; `signoff sim` runs on the circuits of commit fc9dd71).

Three cases fail now. At (d) the adder's ph3 has 57.71, 58.64 and 59.35 degrees at -40, 27 and 105 C
on the deck that loads each adder as the column does: below 60 degrees. The specification names no
corner with slow devices and low capacitors, so no row binds it. At (b) the deck that loads each adder as the column does reads 65.55 dB in adder B's phase 4 with R
at 1.276 V and 105 C, below the 66 dB of the project row amp_dc_gain_fast_low_supply: the
comparators' low-Vt PMOS switches on R are off with their gates only 0.34 V above R at this supply,
and their leakage loads the output (69.8 dB in the same run without the comparators). Also at (b)
the column converts well (0.60 LSB), but the forced +8/16 vector takes r to 1.310 V, beyond the swing
where the amplifier keeps 66 dB at this supply (51.83 dB at 1.346 V on the same deck), and the swing
rows of amp_ac take their levels from the locked corners, where the supply is 1.98 V at ff, so they
do not see this case. All three stand in the pending list. Every other figure met its limit, and the
adder's spread stays over its own share at every crossing, as it does at the locked corners.

## Layout

`tools/layout.py` draws the preamplifier, the comparator, the amplifier and the adder with klayout.db,
reading every device size from the schematics. The preamplifier, the comparator and the amplifier
are each one row of devices in fingers of at most 12 um, with substrate and well taps along the row,
every net on a track of its own, and every port labelled on metal 2. The comparator's Ca, Cb and Ct
units sit in a common-centroid row with dummies at both ends. In the adder the PMOS half of each
transmission gate faces its NMOS half across a routing channel, the C2 switches sit next to C2, and
the summing node and the floating plate of C2 run on the lowest tracks with a VCM shield beside them.
Each drawn cell has a configuration of its own with the column's three corners and one row on the
cell alone. The adder's figures come from the CI run of commit 64f89a0 and the others' from the CI
run of commit b2d4e0b (their cells have not changed since), and `wiring` is the capacitance that
extraction adds outside the devices.

| Cell | Size (um) | Wiring (fF) | Row of its own configuration | tt / ss_cold / ff_hot | Verdict |
|---|---|---|---|---|---|
| col_preamp | 42 x 17 | 91 | gain at the auto-zero point, at least 18 dB | 38.20 / 38.04 / 37.95 dB | SIGNOFF PASS |
| col_comp | 117 x 33 | 399 | worst trip point from VCM +/- Vr/4, at most 50 mV | 3.91 / 2.34 / 3.91 mV | SIGNOFF PASS |
| col_amp | 189 x 20 | 521 | DC gain at 0.85 V out with 0.5 pF, at least 66 dB | 76.76 / 73.83 / 78.83 dB | SIGNOFF PASS |
| col_adder | 71 x 57 | 177 | spread of one addition's error over six input sets about their mean, at most 0.73 mV | 1.25 / 2.46 / 1.17 mV | SIGNOFF OPEN |

Every bench of the column simulates the four drawn cells from their extracted netlists (capacitance
only), and the bias, the accumulator and the drivers from their schematics with estimated wire loads.
The adder passes DRC and LVS but misses its row at every corner. Its error spread is set by the
amplifier's settling in ph4, where the 1.25 V output at ss_cold is still moving when the phase ends
(168 to 178 ns of 185 to settle within 1.5 mV). With an ideal amplifier in place of its own, the
drawn adder still spread by 0.71 mV at tt in a scratch run outside CI, so its switches alone use
nearly the whole share. The row stands open in the pending list with the attempts recorded among the
design failures. A planted fault, a missing via between the PMOS cascode drains and the
amplifier output, is caught by the amplifier's LVS.

![Drawn cells](plots/layout.png)

The drawn cells side by side, plotted by `tools/plot_layout.py` from the GDS that `make layout` writes.

## Controller layout

`tools/controller_flow.sh` (or `make controller-flow`) places and routes the controller on sky130hd
with the kit's stock OpenROAD-flow-scripts. It reads the controller's sources as `rtl/rtl.mk` lists
them, through Yosys's slang frontend, takes its configuration and constraints from `flow/`, and
runs the flow into `build/flow`. Synthesis maps to the typical library, and every later step times
and repairs at the slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners together. The script prints the routing DRC errors plus the antenna-violating nets as `violations`,
and the worst setup and hold slack over both corners on the extracted parasitics of the routed
layout. A failed step, a missing report or a line that does not parse stops it with an error, so a
figure is never read as zero. The bench `flow` in the column's configuration runs it once, with no
corners of its own.

| Constraint | Value |
|---|---|
| Clock clk | 192.3 ns (5.2 MHz) |
| Inputs other than rst_n | 0 to 60 % of the period after the clock |
| rst_n | 0 to 20 % of the period after the clock |
| Outputs | valid 20 % of the period before the next edge, held for 0 ns |
| Input driver, output load | sky130_fd_sc_hd__buf_4, 10 fF |
| Derates, cells and nets | 0.95 early, 1.05 late |
| Hold repair margin | 0.1 ns |

The port delays count from the mean clock arrival at the registers once the tree is built, so the
clock tree's latency is not charged to the ports. The flow therefore skips its timing repair in the
clock-tree step and repairs after reading the constraints again with the tree in place
(`flow/post_cts.tcl`). The inputs get 60 % of the period because the comparator decisions leave a
latch that is strobed at the falling edge. The reset gets 20 %, because it also clears the
falling-edge register of the latch strobe.

| Result of the bench flow | Value |
|---|---|
| Die (run on the controller before its calibration was added) | 23,915 um2, 46 % of the core in cells |
| Cells (same run) | 1462 without fill, 139 of them flip-flops |
| Routing DRC errors, antenna-violating nets | 0, 0 |
| Worst setup slack, slow / fast | 56.16 / 57.09 ns |
| Worst hold slack, slow / fast | 0.530 / 0.165 ns |
| Run time on 2 threads, in CI with every core busy | 538 s wall, 745 CPU-seconds |

The slack and run time come from the CI run of commit 67a4524, on the controller with its
calibration. The die and cell counts come from a run of the flow bench before the calibration was
added; the CI run did not print them.

The worst setup path is the reset's recovery at the falling-edge strobe register, and the worst
hold path is an input into its register (offset_in into the offset word) at the fast corner, which the hold
repair left 0.06 ns above its margin. The core is sized for 35 % utilisation with a placement
density of 0.55. A trial at 25 % and 0.45 also routed clean with the same slack to within 0.03 ns,
but saved only 6 % of the CPU time for a die 40 % larger. Synthesis maps for area against the
period in ps, because the stock flow hands ABC the SDC's period in ns as if it were ps, which
asks for a 192 ps target. The area mapping gave the same cell area and slack to within 0.05 ns,
and cut the run from 622 to 660 CPU-seconds to 471. Most of the run time goes to pin access,
which the flow computes twice (about 50 s in global routing and again in detailed routing, on
2 threads), and to five iterations of detailed routing.

## Plots

Both plots were made by `tools/plots.py` from the column bench runs of the CI run of commit 64f89a0
(amplifiers, adders, preamplifiers and comparators extracted, the rest schematic).

![Adder outputs during the forced +8/16 conversion at ss_cold](plots/residues_forced_positive.png)

Adder outputs u and r during the forced +8/16 conversion at ss_cold. force_mid holds d1 of cycle 1 at
0, so u and r reach slightly past VCM + Vr (1.27 V) in cycle 1, and the cycles after it bring them
back. The dotted lines are VREFN, VCM and VREFP. Between its uses each adder sits in unity feedback
at its input level, near 0.55 V.

![Error of each vector at the three corners](plots/error_per_vector.png)

Error of the 8-bit result, D - T/LSB, for the bright and forced vectors of the column bench at the
three corners. The red lines are the specification's 1.5 LSB.
