# Design failures

Each entry is a failure met while designing the column, with its cause and the fix that went in.

## Amplifier and bias

**Gain of 46 to 63 dB.** The low-Vt PMOS current source of the amplifier was in triode with only 0.2 to 0.3 V across it. It is now a standard-Vt PMOS at L = 4 um, and the PMOS cascode gate generator leaves 0.17 to 0.25 V across it.

**55 dB at a 1.25 V output (ss, 1.62 V, 105 C).** Two PMOS carrying the full current can't both stay saturated in 0.37 V. Half of the current is now fed into the input drain (XM5), the PMOS cascode is 96 um wide, and the bias PMOS units are less dense (32/4).

**30 mV adder error and slow settling.** While the input device was cut off during slewing, the fed-in current pulled the cascode node X up to VDDA, and the swing coupled into VBCN. A diode clamp (XM6) now holds X, and VBCN and VBCP are decoupled.

**Start-up pull-up out of the model bins.** L = 30 um is outside the PMOS bins (20 um at most), and a 0.42/20 PMOS stops ngspice with a model parameter error at ss. The pull-up is two 1/20 PMOS in series.

**Gain of 60.6 dB at 1.29 V out (ff, 1.62 V, 105 C) and 65 dB at 0.41 V (ff_hot, 105 C).** At the top of the swing the PMOS source and cascode share 0.33 V, and the cascode gate generator left the cascode 0.07 to 0.1 V, below its saturation voltage. At the bottom the input drain X rose to 0.26 V at 105 C, so the NMOS cascode kept only 0.15 V. The bias PMOS units are now 64/4, so the amplifier sources run at half the density, the PMOS cascode is 300/2, the cascode gate generator leaves 0.13 to 0.23 V across the source, and XC2 at a lower density holds X at 0.11 to 0.2 V. A 30 um input raises gm in weak inversion. The worst gain over 0.41 to 1.29 V is now 66.5 dB in the adder, at ff, 1.62 V and 105 C, and about 69.5 dB or more at the locked corners. A 360 um cascode gave 0.2 dB more, but its drain slowed the accumulator enough to fail its gain row at tt.

**Phase margin in unity feedback fell to 58 degrees.** A 240/4 bleed source and a 36 um NMOS cascode loaded X, whose pole then came close to the crossover. The bleed source is now 60/2, the same W/L with a quarter of the drain, and the cascode stays at 24 um, which is worth 4 degrees.

**64.6 dB at 1.29 V out (ff, 1.62 V, 105 C) with 8 uA in the load branch.** The low-Vt PMOS cascode had 0.14 V across it and an output conductance of 14.7 uS at 11.5 uA, so its gm/gds was only 11. Moving the split with XC6 gained nothing (the old split was the best one), and a 400 um cascode or a 384/6 source added about 0.5 dB each. Feeding 6 uA into the input drain (14 uA through a 48/1 input) added 2.6 dB but left 57 degrees of phase margin in ph3. The cascode is now a standard-Vt PMOS with a standard-Vt gate generator (XC5 20/2, XC6 6/2). Its conductance at 0.15 V is 2.2 uS, and the worst gain at ff and 1.62 V is now 70.2 dB (70.3 dB or more at the locked corners). VBCP fell from about 1.15 V to 0.38 to 0.9 V, so its decoupling XD2 is now a PMOS to VDDA.

**A 10 uA load branch did not pay for itself.** With XM4 at 320/4 (12 uA in the input) the accumulator at ss_cold improved from 0.95 to 0.46 LSB, but at tt it stayed at 0.32 LSB, the adder's errors moved 0.2 to 0.8 mV further from the ideal at every corner, and the worst gain fell by 0.9 dB. It is not kept. What the accumulator at tt does respond to is the input gm. A 48/1 input took its error from 0.31 to 0.27 LSB but left 64.8 degrees in ph3 at ff, 1.62 V and 105 C, and more input current for the same load (12 to 14 uA) left 57 to 62 degrees. The input is now 40/1, which gives 0.28 LSB and 65.7 degrees.

**A capacitor on VBP seemed to fix the accumulator.** An ideal 30 pF from VBP to VDDA read 0.03 LSB at tt, 10 pF read 0.12 and 100 pF 0.18. Only the zero-weighted result moved, because the larger capacitor slows the bias drift after reset into the first conversion. It is not a fix and is not kept.

**No gain left above 1.29 V at ff, 1.62 V and 105 C.** At this crossing the column bench's forced
+8/16 vector takes r to 1.310 V (the fast pixel delivers 7 % over the vector's nominal sum), and the
amplifier gives 69.99 dB at 1.276 V, 65.8 dB at 1.300 V and 54.8 dB at 1.346 V, because the PMOS
source and cascode share what is left of the 1.62 V supply. The conversion there is still within
0.60 LSB. Not fixed; the earlier work on the same headroom is above.

**Gain of 65.55 dB at ff, 1.62 V and 105 C once the open switches hang on the output.** With the
comparators and the other adder on the output as in the column, adder B's amplifier reads 65.55 dB in
phase 4 with R at 1.276 V, where the deck that loaded the output with closed switches alone read
69.99 dB. The comparators' low-Vt PMOS switches on R, four pairs in each, are off with their gates
only 0.34 V above R at this supply, and their leakage loads the output: the same run without the
comparators reads 69.8 dB. Not fixed; the project row amp_dc_gain_fast_low_supply stands in the
pending list.

## Accumulator

**Gain 5 % high on a full-scale bit plane.** Cs was wired straight to the summing node. After the last active slot the input plate switch opened while Cf was still in feedback, and its signal-dependent charge (7.7 mV on P at 0.59 V) went onto Cf. A switch (acc_t) now connects Cs to the summing node in active slots only, and its driver opens it before the plate switches.

**First conversion after reset off by 10 mV.** Under reset every switch was open, so the three amplifiers railed. Their recovery took about a microsecond and shifted the zero-weighted conversion that the calibration reads. Under reset the controller now holds every amplifier in unity feedback with its input plates on VCM.

**Zero-weighted conversions read a different offset from images.** A slot with a zero bit put VCM on
Cs in both phases, while a slot with a dark pixel put a column line there. The share of the Cf switch's
channel charge that stays on Cf depends on the source behind Cs, and VCM is far stiffer than a column
line, so dark pixels with non-zero coefficients gave 0.8 mV more on P per slot than zero bits, and the
start-up calibration was 0.5 LSB off for every image. The Cf, feedback and Cs switches went to minimum
size (0.4 mV a slot), and a zero bit now samples COLR in both phases, which left 0.04 mV a slot.

**Held outputs moved while the comparators latched.** A preamplifier in compare mode rails its output,
which moves the channel charge of its PMOS loads. They shared VBP with the three amplifiers, whose
summing nodes moved by 3 to 4 mV, so adder B sampled u 13 mV low in some cycles. The preamplifiers now
have a bias branch of their own (VBPC).

**Full-scale plane 22 mV short at ss_cold.** In every phi2 P slews up by as much as 0.7 V from the summing-node level, on the load-branch current of the amplifier alone (3.8 uA at ss and -40 C). Cs leaves the summing node (acc_t) before P arrives, so the rest of its charge is lost. The accumulator bench at ss_cold read 6.5 LSB of gain error. The load branch now carries 5/8 of the amplifier current (6.25 uA at tt), and the error is 3.0 LSB. A 450 fF output capacitor for phase margin made it far worse (1.2 to 1.7 LSB already at tt), so it stays at 300 fF. This is still open.

**Phase margin of phi2 at H = 8 was 54 degrees (ss, 105 C).** The whole of Cf charges through the near switch XMN, which was minimum size, and its resistance with the summing-node capacitance made a second pole near the crossover. It is now 2 um wide. The feedback switch of phi1 is 3 um for the same reason, and the far-plate gate to the output is twice as wide, since at H = 8 near 0.85 V at ss and -40 C both its devices are weak. Every loop now has 66 degrees or more at every corner and crossing. The wider XMN and XMFB undo the minimum sizes of the offset entry above. That entry's cause is gone, since a zero bit now samples COLR and the source behind Cs is a column line in every slot, but the raw offset with the wider switches is taken from the offset and drift benches, not from that entry.

**Gain 0.2 % low on a full-scale plane, whatever the amplifier.** We read SUM, NEAR, A and P at every phase edge of the accumulator bench at tt. Every slot after the first lost 0.21 mV of P against the zero-weighted conversion, and the opening of XMT after the last slot lost another 0.21 mV, while P had settled to within 0.02 mV before every edge but the last. The controller selects the next row on the same clock edge that ends phi2, and the column lines step about a nanosecond before the drivers open XMN and XMT (COLR by -8 to -14 mV, COLS by +3 mV). Through Cs that step reached Cf before the summing node let go, with opposite signs on COLR (zero bit) and COLS (full scale). A 29 kOhm poly resistor now sits between the sign unit and Cs, so the plate follows the lines with a time constant of about 3 ns. Nominal at tt the error fell from 0.253 to 0.065 LSB (0.055 with an ideal 50 kOhm, 0.066 with 20 kOhm), and each slot now adds exactly the ideal step. The resistor isolates Cs from the summing node near the crossover, and with the 300 fF output capacitor the worst margin at ss_cold and ff_hot was 70.7 degrees (phi1, ff_hot, -40 C). Its thermal noise raised the noise row at ff_hot from 0.179 to 0.209 LSB.

**Full-scale plane still 1 LSB off at ss_cold.** With the plate filter the two ss_cold samples read 1.023 and 0.636 LSB. P slews at 2.9 mV/ns there and is still 11 mV short of the summing-node level at the end of the fourth phi2, and Cs leaves with that charge. The extra phi1 margin from the plate filter pays for a smaller output capacitor. At 240, 200 and 150 fF the nominal ss_cold error was 0.75, 0.65 and 0.51 LSB (0.96 at 300 fF), and the worst phi1 margin 68.1 degrees at 200 fF and 66.9 at 150 fF (ff, 1.62 V, -40 C). XCC is now 150 fF. Over mismatch the row reads 0.031 to 0.237 LSB at tt, ss_cold samples 1 and 2 read 0.571 and 0.443, and ff_hot samples 1 and 2 read 0.104 and 0.239. The noise row at ff_hot is 0.211 LSB. What is left at ss_cold is the load-branch current of the amplifier.

**Phase margin of phi1 at 64.5 degrees with the extracted amplifier.** Once the column used the drawn
amplifier, the accumulator's unity-feedback loop of phi1 had 64.5 degrees at ff_hot and 27 C, against
67.3 on the schematic, below the 65-degree design target. A 4.5 um feedback switch gave 65.4 degrees,
180 fF on OUT 65.4, and both together 66.3. That pair went through a whole CI run, where the raw offset
of a zero-weighted conversion came out 6.6 to 7 LSB at tt (3.5 LSB with the 3 um switch), because the
wider switch leaves twice the charge on the summing node in every slot. Twice that offset in r put
the forced vectors' r at 1.36 V at ff_hot, past the 1.29 V where the amplifier's gain is shown. The
switch is back at 3 um, and 220 fF on OUT gives 66.4 degrees at ff_hot and 65.9 at ff, 1.62 V and
-40 C. The accumulator's gain error then reads 0.013 to 0.240 LSB over the 8 samples at tt, and 0.40
and 0.45 LSB on two samples at ss_cold.

**Raw offset of 2 to 6 LSB from the feedback switch.** One zero-weighted bit plane of the
accumulator bench left P 11.4, 7.3 and 16.7 mV above VCM at tt, ss_cold and ff_hot, which is the
whole raw offset of the column (3, 2 and 6 LSB), doubled in the residue r on the forced vectors
(1.31 V at tt, 1.35 V at ff_hot). The charge of XMFB, a low-Vt 3/0.35 NMOS, stays on the summing
node when phi1 ends and moves into Cf in phi2, once a slot. A standard-Vt 3/0.15 device carries
about a third of that charge (W L Vov) at a lower on-resistance, and P now sits 0.9 to 1.2 mV above
VCM at the three corners. At 4/0.15 it sat 4 to 6 mV above; with XMN as a standard-Vt 2/0.15 device
too it sat 4 to 9 mV above, since XMN's low-Vt charge had partly cancelled XMFB's. With the change the
column's zero-weighted conversions read raw 2, -1 and 9 (0.25, -0.13 and 1.1 LSB), r peaks at
1.291, 1.270 and 1.316 V, and the least loop margin rose from 66.4 to 67.0 degrees.

**Idle feedback capacitors loaded P in every phi2.** All sixteen Cf units shared one far plate, and
the height code switched only their near plates, so the idle units hung between P and VCM (1.4 pF at
H = 1). At ss_cold and H = 1 P slewed at 2.5 V/us, ended phi2 20 mV short on the summing node, and the
model's accumulator block run read the full-scale gain as -2.7 % (-1.2 % at H = 2). Each branch now
has its own far plate with a gate to the shared one when selected and to VCM when idle, and the same
run reads -0.16 % at H = 1 at ss_cold. The offset per height moved by 0.12 mV at most, because the
near switch still opens first.

**The accumulator's block run loaded P with 300 fF in every phase.** In the column adder A's C1 and
the comparators' sampling capacitors reach P only when they sample it. At H = 1 and tt the deck read
-0.53 % with the fixed load against -0.22 % without it, so the model learned another circuit. The deck
now carries adder A and both comparators, driven by the controller's phases through the column's
drivers. A block run now costs about four times as much (72,400 time points and 247,000 Newton
iterations at ss_cold for the four heights).

**XSPICE trtol of 3 in the accumulator's block run.** With the column rig's `xtrtol=3` the gain at
H = 1 moved by up to 0.25 % at ff_hot and 0.08 % at tt against the default time step, so the deck
keeps the default. Even there, reltol 1e-3 against 1e-4 leaves 0.07 % at H = 1 at ff_hot.

**Gain at H = 1 still just over its 0.15 % share.** With the far-plate gates the block run reads
-0.158, -0.153 and -0.203 % at ss_cold, tt and ff_hot (-0.153, -0.135 and -0.126 % with reltol 1e-4).
At ff_hot about -0.11 % is the settled phi2 step at P = 1.29 V, where the amplifier's gain falls,
-0.07 % the step that reaches P when acc_t opens while the row deselects, and -0.025 % drift over
the idle slots at 105 C. Not fixed. More amplifier gain, or a row change after acc_t has opened,
would close it.

## Adder

**Raw offset of 6 to 15 LSB, drifting with temperature.** Both summing-node switches were 2 um wide,
and each addition came out 7 to 16 mV high. The channel charge that XSFB leaves on the summing node at
the end of ph1 and ph3 raises the output. The charge that XSB leaves on C2 when C2 floats in ph3, less
the charge it takes back when C2 returns in ph4, lowers it by about half as much per um of width. The
two cancel at a width ratio of 1.8 at every corner and at -40 and 105 C, because both switches sit at
the same summing-node level with the same gate swing. At 1.8 the zero-weighted conversion still read
1.4 to 3.25 LSB, most of it the accumulator's 4 mV on P, so XSB went to 1.9 times XSFB. An addition now
comes out 0.2 to 1.5 mV low, and the raw offset is within 3 LSB at every corner.

**Phase margin of 56.8 degrees in ph3.** XSFB at minimum width (0.42 um) cancelled just as well, but its
resistance in the unity-feedback loop of ph3, where only C1 loads the summing node, took 12 degrees at
ss_cold and 105 C. At 1 um the worst margin of the adder amplifier is 68.5 degrees.

**Phase margin of 59.5 degrees in ph3 at ss with low capacitors.** With the 40 um amplifier input and
the extracted amplifier, the crossing of slow devices with low resistors and capacitors gave ph3 61.4
degrees at -40 C and 59.5 degrees at 105 C. The smaller C1 raises the crossover towards the pole of
the 1 um feedback switch and the summing node. The input width alone was not the cause (30 um gave
62.9 and 61.0 degrees), nor the standard-Vt cascode (60.6 at 27 C with the low-Vt one). The switches
are now 1.5 and 2.85 um, still 1.9 apart, which gives 65.6 and 64.4 degrees there and moved the ss_cold
spread of the adder's error from 2.30 to 2.10 mV.

**Phase margin of 58.8 degrees in ph3 at the low supply, unseen by a deck that loaded every phase.**
amp_ac loaded the adder's output in all four phases with a next stage on closed switches, about
0.4 pF, which the column connects only in phase 4 (adder B's inputs in P4 and P6 and the comparators
in P4 for adder A; adder A's IN3 in P3 and the comparators in P1 and at the final decision for adder
B). In phases 1 to 3 the output carries only open switches, so in ph3 the crossover rose to 62 MHz,
toward the pole of XSFB's resistance with the summing node. The old deck read 66.8 degrees at ff,
1.62 V and 105 C, and the locked corners pair ff with 1.98 V only, so no CI row saw the case. amp_ac
now holds both adders with their amplifiers, both comparators with their preamplifiers and the
references decoupled as in the rig, switched as the controller switches them in each step of a
cycle, and breaks each amplifier's loop in turn. On the low-Vt 1.5 and 2.85 um switches at 0.35 um it
read 58.83 degrees at ff, 1.62 V, 105 C and 59.86 degrees at tt, 1.62 V, 105 C (project rows
amp_phase_margin_fast_low_supply and amp_phase_margin_typical_low_supply). Probes at ff, 1.62 V, 105 C
first: a 30 um amplifier input gave 59.66 degrees and a 16 um NMOS cascode 61.24, each with less gain,
and neither was taken further. Attempt 1, low-Vt switches of 3 and 5.7 um, gave 62.85 degrees or more
at every crossing of 1.62 and 1.98 V with -40 and 105 C on tt, ss and ff devices, but the drawn
adder's error spread by 2.80, 1.95 and 1.45 mV at ss_cold, tt and ff_hot, against 2.30, 1.33 and 1.07
mV on the same bench (22 to 47 % more), so it is not kept. Attempt 2, kept: standard-Vt switches at
0.15 um with the same widths, which conduct better on the 0.5 V summing node and carry less charge.
They give 61.19 degrees or more at every such crossing (the least at ff, 1.62 V, -40 C), a spread of
2.46, 1.25 and 1.17 mV (7 % more, 6 % less, 9.6 % more), and an addition 0.7 to 1.5 mV low where it
was 1.5 to 2.6 mV low. In signoff sim runs of the column bench with these
switches the error before rounding is 0.364, 0.442 and 0.475 LSB at tt, ss_cold and ff_hot, against
0.459, 0.455 and 0.563 in the CI run of commit 945ec73, and 0.236 LSB on the full-scale sums at ff_hot
(0.46 before).

**What the adder's error spread is made of.** With the drawn adder at tt and the amplifier replaced
by an ideal transconductor (1 mS into 3 pF, DC gain 1e5, 100 uA slew current), the six sets still
spread by 0.71 mV about their mean, with the 0.45 V set highest and the 1.25 V set lowest (1.8 mV/V),
against 1.33 mV with the real amplifier. Ideal switches (no charge, no junctions) for both XSFB and
XSB left 0.29 mV, an ideal XSB alone 0.45 mV, an ideal XSFB alone 0.69 mV, and ideal switches for
C2's far plate 0.55 mV, with the 0.95 V set lowest. Closing XSB 4 ns later, after C1 is in feedback,
changed nothing (0.71 mV). So the switch network alone uses the whole 0.73 mV share at
tt, several switches each add a few tenths of a millivolt per volt of output, and the amplifier's
finite gain and its ph4 settling at ss_cold add the rest. This level-dependent error is the likely
cause of the column's unquantized error above 0.5 LSB (below), though no run has yet shown it. Summing-node switches of
standard Vt at 0.15 um (1.5 and 2.85 um wide), which carry less charge, gave 0.97, 1.33 and 0.83 mV
on the schematic adder at tt, ss_cold and ff_hot, against 1.07, 1.61 and 0.75 mV with the low-Vt
0.35 um ones: not enough for a new drawing, so they are not kept.

**Unquantized error over the 0.5 LSB aim.** With the offset cut at its source the unquantized error
of the column bench is 0.715, 0.425 and 0.686 LSB at tt, ss_cold and ff_hot (0.740, 0.542 and 0.671
before), always worst on the forced -8/16 vector. Fitted over the forced pair, about 0.4 LSB at tt is
an offset that signal conversions have and the zero-weighted one has not, and the rest a gain 0.43 %
low. An error that follows the adders' output level, as described above, would give both; no run
has separated them yet. Cutting the raw offset did not move them at tt and ff_hot.

## Comparators and drivers

**Latch decided on its own kickback.** The strobe kicked the preamplifier output Y by 0.35 V but the stored reference YR by only 0.1 V, because YR had 25 fF and Y only device capacitance. Y now carries a matching 25 fF, and the latch input pair is half as wide.

**Latch regeneration stepped over.** With a 1 ns maximum step the transient skipped the sub-nanosecond regeneration, outputs hung near 1.76 V and the trip-point search was not monotonic. The comparator bench uses `.option trtol=1`, checked against a 0.05 ns step.

**Preamplifier sized against a placeholder bias.** Against the real bias unit (32/4 at 2 uA) the first preamplifier source would have drawn 0.2 uA. It is now two bias units, with the enable switch on the drain side so that their capacitance stays off Y.

**Four-transistor plate driver kicked the loops.** Driving the PMOS gates of a transmission gate
straight from the delay stage would take two devices out of each of the 39 plate drivers. That node
starts to move as soon as the controller's edge arrives, so the plate gates were already moving while
the summing-node switches opened. Their coupling into C2's far plate and into C1 moved each adder's
summing node just as it was isolated (u came out 52 mV low in the first cycle), and a zero-weighted
conversion at tt read -16.5 LSB instead of +1.75 LSB. The run took 177 CPU-seconds against 188, which
is within the spread of the shared machine. The six-transistor driver stays, and the driver bench now prints quiet_ns, the time from the
summing-node switch opening to the first 50 mV of motion on any plate gate (1.5 ns at tt with six
transistors, 0.44 ns with four).

## Controller and co-simulation

**Controller unknown for a whole run.** Reset was released before the first clock edge, so the asynchronous-reset flip-flops never ran their reset branch in simulation. Benches now hold reset across at least two rising edges.

**Double clocking in d_cosim.** An adc_bridge with thresholds at 0.3 and 0.7 of the supply passed the clock through an unknown state, and the controller saw two rising edges. The thresholds are now equal, at half the supply.

**Deck rejected by ngspice.** A `+vectors=PATH` plusarg in the d_cosim model line was read as an expression. The harness takes `+vectors+PATH`.

**Latch strobe high into the next phase.** As a lone falling-edge register, cmp_lat stayed high until the next falling edge. It is the AND of a falling-edge register and the rising-edge comparing flag.

**Smoke test missed two mutations.** A rounding constant of 63 in place of 64 and the strobe fault above both passed at first. Half-LSB tie vectors and a strobe check were added.

**Reset recovery at the falling edge.** The first flow run gave every input, the reset included, half a period after the clock edge. The reset also clears the falling-edge register of the latch strobe, so its recovery check landed on the falling edge and the flow closed it with 0.07 ns to spare at the fast corner. The reset now has 20 % of the period, as it comes from a synchroniser on the phase clock, and the other inputs keep 60 %.

**Reference conversion taken while the bias recovered.** ngspice solved the column rig's operating
point before d_cosim had run, with every controller output low, so every switch was open, P, u and r
sat at the 1.8 V rail and the summing nodes near 60 mV. At the first clock edge the reset state
closed the three loops, the outputs fell 1.3 V, and VBP, which carries about 30 pF of PMOS gate,
dipped 44 mV and recovered with a time constant of about 0.85 us. At reset release (2.45 us) the
unity-feedback level was still 1.7 mV high, so conversion 0 read an offset that later conversions did
not have, and every signal conversion at tt carried about +0.4 LSB. The bias itself was at its point
from t = 0. The rig now holds the 13 controls that are high under reset through an OR with the reset
line, so the operating point is the reset state, and the harness resets the controller at time zero.
Inverting bridges on those 13 lines moved their edges (P gained 0.2 mV a slot) and an extra harness
input made d_cosim reject the accumulator deck, so neither was kept.

## Model

**Model noise 30 % above the estimate.** The first model sized its residue noise from the sixteen
outputs u_1..u_8 and r_1..r_8 and read 0.324 LSB rms on zero-weighted conversions where 0.25 was
asked for. Adder B's clearing output r_0 carries the same noise and enters u_1 whole, so it counts
as much as u_1. The noise share now counts all 17 outputs, and 1000 noisy conversions read 0.240 and
0.254 LSB rms for two seeds.

**Output limits at the rails.** The amplifier's limits were first taken as the extremes of an
open-loop DC sweep, which are the rails (0.011 and 1.8 V at tt), so the model never clipped. They
are now where the gain from the summing node to the output falls below 100 V/V, in inverting unity
gain through 10 GOhm. With 1 MOhm the load alone held the gain near 230.

**A DC sweep took 2 CPU-minutes.** Under signoff's ngspice settings (ngbehavior=hsa) every point of
the amplifier's DC sweep needed gmin stepping, 112 to 138 CPU-seconds, where a plain ngspice run
took 4. A transient ramp with 1 pF beside each 10 GOhm resistor takes 5 CPU-seconds, and its limits
lie within 60 mV of the sweep's (0.148 and 1.421 V against 0.152 and 1.481 V at ss_cold).

**The model's accumulator run read no gain at H = 8.** Once the controller started a calibration on
every change of height, the accumulator block run, which converts at several height codes in one
vector list, got sixteen zero-weighted calibration conversions where its H = 8 plane should have
been, and the model's ramp found no transitions. The d_cosim harness now writes the offset word at
every conversion boundary (conversion 0's word times 16, then the same word again), which the
controller takes in place of a calibration, and the model's own bench lists the controller's
calibrations and stops if they fall anywhere else.

**The adder fit confounded reference and level.** The six sets of the old adder deck tied VREFN to
the 1.25 and 0.95 V outputs and VREFP to 0.45 and 0.75 V, so a reference error went into the gain, and
adder B took adder A's terms. The model has a deck of its own that crosses the three references with
three output levels and two splits of Vin1 - Vin2 against Vin3 each, and the fit refuses sets without
that crossing.

**Two ngspice traps in the new adder deck.** `compose ... values 0 -1` is read as the subtraction
0 - 1, which shifted every set's reference code, and a measure named like a node (`in1a`) hides
`v(in1a)`, so every set read the first value. The deck uses codes 0, 1 and 2 and measure names of
their own.

**The planted bias fault escaped the first crossing deck.** With adder A held within VCM +/- 0.3 V the
fault read inl 0.61 at every corner, because its gain collapse starts above 1.2 V. Adder A's sets now
reach VCM +/- Vr, where the column's outputs settle, and the fault reads 1.24 to 1.31 LSB.

**offset_calibrated could not see the transistors.** The model placed the whole raw word exactly and
the residual was read on zero-weighted conversions, which the calibration removes by construction. The
model now carries each sample's unquantized result with the block terms, and the row is read on an
image of zero sum with large partial products.

**The ramp stopped short at ss_cold.** With -2.7 % of accumulator gain at H = 1 it crossed 250 of the
255 transitions and still printed an INL. It now runs from -136 to +136 LSB and fails unless it
crosses all 255.

## Benches

**Control nets silently shorted.** ngspice node names ignore case, so a control node `co` was the net of port CO. Control source nodes now carry a `ctl_` prefix.

**False operating point in the loop benches.** Where the summing node has no DC path (C2 or Cf in feedback), an unbounded DC servo converged with the amplifier gate at -12 V, and an unservoed node floated. A bounded servo behind a 1e12 H choke holds the output at the level under test.

**Loops bench reached every operating point through the transient fallback.** The Cf near plates float in phi1 and both plates of Cs in hold, Sparse 1.3 failed on the 1e12 H chokes, and a `reset` between the two injections started the second operating point from scratch. The transient fallback never lets current through a 1e12 H choke, so the servoed outputs sat 20 to 50 mV off their levels. The floating plates are now tied to VCM through chokes, reached by hierarchical names, the bench uses KLU, nodesets on the amplifier input and output let Newton converge, and the current injection is set by `alter`. A run of three temperatures takes about 25 s in place of 4.5 minutes. Only at ff, 1.62 V and -40 C does the operating point still need dynamic gmin stepping (about 100 s), which converges.

**Loop phase turned by 360 degrees.** With its slope raised to hold the output within 1 mV, the servo closed its own loop near 10 Hz through the 1e12 H choke and shifted the unwrapped phase at crossover. Its choke is now 1e15 H, and a margin above 180 degrees is folded back.

**Bench pixel swing moved with the capacitor corner.** With kit MIM memories, 40 nA of photocurrent
gave 0.68 V of line difference at ss_cold and 0.88 V at ff_hot. A photocurrent that reaches 0.8 V at
ss_cold would have driven the full-scale sums past 127 LSB and the forced residues past the output
range at ff_hot. The memories are now fixed 50 fF capacitors, and the spread is 0.79 to 0.82 V.

**Accumulator gain decided by device bypass.** With `.option bypass=1` the gain error of one mismatch sample moved by up to 0.15 LSB between amplifier variants that settle alike, and the pixel memories moved by 10 to 17 mV. Without bypass the same sample agrees with a run at reltol=1e-4 to 0.003 LSB. The accumulator bench now runs without bypass (about 45 s a sample in place of 30 s). Sample 2 at tt then reads 0.41 LSB with the earlier low-Vt cascode, where the bypassed bench had read 0.34, so the row was not met with margin but by chance. With the present amplifier the eight samples read 0.10 to 0.373 LSB, and sample 2 is still 0.003 LSB over. Most of the error is the accumulator's own, since an amplifier with twice every current still read 0.25 LSB on sample 1.

**A steeper servo in amp_ac found a false operating point.** The servo that holds the amplifier
output at its level lands up to 15 mV from its target (0.397 V for 0.41 V at ff_hot and 105 C). A
sigmoid of 1000 V/V in place of 100 V/V landed within 1 mV but gave 33 dB at ff_hot and 27 C, an
operating point off the amplifier's curve. The slope stays at 100 V/V, and for the levels of the
column's swing the bench moves its target once by the miss of a first operating point, which lands
on the level within a millivolt.

## Simulation time

**A conversion of the first column took about 147 CPU-seconds at tt.** The column has about 500
MOSFETs, half of them in the 47 switch drivers, and three quarters of the run time is spent evaluating
devices. Three changes were tried, each on the same six microseconds of the column at tt.

| Attempt | Effect | Kept |
|---|---|---|
| `.option bypass=1`, so that devices whose terminals have not moved are not evaluated again | device load time 31 % lower; on whole conversions it shifts the raw words (below) | at first, no longer |
| 1 ns edges on the clock and the controller bridges, 20 ns maximum step | 9 % fewer time points | yes |
| `reltol=2e-3` | 26 % fewer time points, but the accumulator's gain error moved by 0.1 LSB | no |

**Fewer driver devices did not halve the conversion time.** One zero-weighted conversion at tt takes
17,000 time points, 3,800 of them rejected, and 62,300 Newton iterations, and 65 % of its time goes into
loading the matrix. The 78 devices that the four-transistor plate driver would save cut the time by
about 6 %, probably because bypass already skips idle drivers, and that driver failed (see Comparators
and drivers). Output stages a quarter as wide, for slower gate edges, cut the iterations and time points
by only 4 to 5 %. Neither is kept.

**Gear integration made it slower.** `.option method=gear` on one zero-weighted conversion at tt took
24,200 time points (5,900 rejected) and 428 CPU-seconds, against 18,000 (4,100 rejected) and 335 with
the default trapezoidal rule on the same loaded machine. It is not kept.

**Bypass shifts the raw words, and the column's figures hold to no better than a few tenths of an LSB.**
We ran the column bench with `.option bypass=0` as a reference at tt and ss_cold. At tt it gave raw
words 23, 289, 562 and -511, against 15, 280, 551 and -519 with bypass, so bypass moves them by 8 to 11
counts. A bypassed device keeps its charges from the last evaluation, and the held nodes carry that
error through the conversion. Most of the shift is common to the four vectors and cancels in the
weighted-sum errors. The figures also depend on numerical noise. With the KLU solver alone, which
solves the same equations, every raw word changed by 1 or 2 counts and the unquantized errors
moved by up to 0.064 LSB. Newton stops within reltol (0.85 mV at VCM), and the conversion doubles its
residue in each of its eight cycles, so the zero-weighted conversion spreads over 1.9 to 3.2 LSB across
the runs below. A change of solver, step control or bypass therefore cannot hold every raw word, so the
candidates below are judged against the run without bypass.

**KLU and the XSPICE trtol.** ngspice lowers trtol from 7 to 1 for the whole circuit once an XSPICE
device is present, which more than doubles the time points. `set xtrtol=7` in the deck's .control section
restores 7, and `.option klu` replaces the sparse solver. One zero-weighted conversion at tt
(offset bench, load average 4 to 7):

| Options | CPU-s | Time points (rejected) | Newton iterations | Raw, final | Offset, unquantized |
|---|---|---|---|---|---|
| default (sparse, bypass, trtol 1) | 261 | 17,948 (4,092) | 64,282 | 15, -1 | 1.86 LSB |
| KLU | 205 | 17,994 (4,086) | 64,556 | 16, 0 | 2.00 LSB |
| xtrtol=7 | 132 | 8,090 (1,041) | 31,045 | 24, 0 | 3.01 LSB |
| KLU, xtrtol=7 | 95 | 8,072 (1,036) | 30,896 | 22, 0 | 2.74 LSB |
| KLU, xtrtol=7, no bypass | 129 | 8,076 (1,036) | 29,681 | 26, 0 | 3.20 LSB |
| no bypass | 318 | 17,764 (4,046) | 60,571 | 23, -1 | 2.89 LSB |
| KLU, reltol=1e-4 | 413 | 37,380 (8,608) | 125,484 | 22, 0 | 2.79 LSB |
| KLU, reltol=1e-4, xtrtol=7 | 231 | 20,561 (4,587) | 73,748 | 23, -1 | 2.87 LSB |

KLU cuts the factor and solve time from 68 to 29 seconds, and the matrix load stays the larger part
(145 of 207 seconds). On the column bench (four conversions) the figures were:

| Options | Corner | CPU-s per conversion | Raw words | Unquantized error, bright / +15/16 / -15/16 | error_lsb |
|---|---|---|---|---|---|
| default | tt | 227 | 15, 280, 551, -519 | -0.069, +0.011, +0.302 | 0.218 |
| KLU | tt | 194 | 16, 281, 553, -517 | -0.033, -0.014, +0.366 | 0.112 |
| KLU, xtrtol=7 | tt | 99 | 22, 289, 562, -510 | +0.293, +0.581, +0.442 | 1.071 |
| KLU, xtrtol=7, no bypass | tt | 115 | 26, 292, 564, -509 | +0.064, +0.006, +0.467 | 0.298 |
| no bypass | tt | 308 | 23, 289, 562, -511 | -0.079, -0.022, +0.519 | 0.427 |
| default | ss_cold | 260 | 7, 270, 534, -513 | +0.185, -0.047, +0.810 | 0.888 |
| KLU, xtrtol=7 | ss_cold | 84 | 9, 269, 536, -512 | -0.113, +0.027, +0.539 | 0.764 |
| KLU, xtrtol=7, no bypass | ss_cold | 114 | 12, 271, 540, -512 | -0.267, -0.107, +0.610 | 1.077 |
| no bypass | ss_cold | 280 | 13, 274, 541, -511 | -0.173, -0.202, +0.541 | 1.111 |

The machine was shared with other runs (load average 3 to 10). Power agreed within 0.12 uW and the settled extremes
of p, u and r within 12 mV over the runs of a corner. With bypass and xtrtol=7 together, the
error of the full-scale sum at tt grew to 1.07 LSB, so that pair is not a candidate. KLU with xtrtol=7
and no bypass stays within 3 raw counts and 0.15 LSB of the reference at tt, and within 3 counts and
0.1 LSB at ss_cold, which is closer than the default run, in half its time. It is kept: the column,
offset and drift benches run with KLU, xtrtol=7 and no bypass, at about 115 CPU-seconds a conversion,
which is still over the goal of 100.

**Comparator latches that never regenerated with the XSPICE trtol at 7.** A zero-weighted conversion
of the column with every drawn block as a schematic (`signoff sim --schematic`) read -1531, every
decision low. Both latch outputs rose together to about 0.7 V at each strobe and fell back. With
trtol at 7 the step grows while the two outputs are still nearly equal, and the trapezoidal rule
does not let the unstable mode grow once its time constant is short against the step, so the
metastable state persisted. The extracted comparators, with more capacitance on the latch nodes,
happened to regenerate. At 3 the schematic column converts at tt, ss_cold and ff_hot (raw 6.1, 3 and
9.9 LSB), with 11,600 time points and 41,500 Newton iterations for one zero-weighted conversion
against 8,100 and 29,600 at 7, so the benches now run at 3.

## Layout

**Adder error grew from 1 mV to 30 mV once drawn.** In the first drawing the summing node and the
floating bottom plate of C2 ran as ordinary tracks through the routing channel, crossed by the strips
of the switch gates and beside the output. A few femtofarads from SUM to OUT, B and NB2 act as extra
feedback and transfer capacitors, about 1 % of gain error per femtofarad against the 200 fF unit. The
quiet nets now take the lowest tracks with a VCM shield between them, their switches sit first in the
row under C1, with wide contact rows and a grounded strip over each gate, and a grounded dummy unit
separates C1 from C2. SUM to OUT fell from 2.4 fF to 0.04 fF and the spread of the error over the six
input sets from 30 mV to 1.7 mV at tt.

**Adder still over its error share after the fix.** The drawn adder adds about 45 fF to A, 50 fF to
C and 20 fF to OUT, which slows the ph4 settling. At ss_cold a 1.25 V output lands 3.6 mV off the
other sets, against 0.73 mV allowed. The adder is therefore not signed off as drawn, and its schematic
keeps the estimated wire loads, which are several times too small. Less wiring on A and C (shorter
rows, the two halves of each transmission gate side by side) or more amplifier bandwidth is needed.

**Contact and latch-up errors on the resized amplifier.** With a 300/2 cascode and a 200/4 source the
fingers came out at 15.8 um, and half of the contact columns had their centres on a half grid step, so
each cut was rounded to 0.165 or 0.175 um and its neighbour spacing to 0.18 um. The PMOS bottoms were
also more than 15 um from the nearest n-tap, because the taps stood only between devices. Cuts are now
centred on the grid before they are drawn, fingers are at most 12 um wide, and a tap strip runs along
the top of each section and joins its end taps.

**Gain bench lost its operating point at ff_hot.** The servo that holds the output at 0.85 V had a slope
of 10 V/V, and the low-Vt 30 um input wants 0.45 V on its gate at ff_hot, 0.1 V below the servo's centre,
so the output sat 11 mV low and the bench stopped. The amplifier was fine (72 to 78 dB). The servo's
slope is now 200 V/V, which leaves the output within 0.6 mV.

**Adder still over its error share with the resized amplifier.** Even as a schematic, the adder now
deviates by 0.74 mV at tt, 1.08 mV at ss_cold and 0.68 mV at ff_hot from its mean offset, against 0.73
mV allowed. The output of the set that ends near 0.45 V lands 0.7 mV (tt) to 1.1 mV (ss_cold) above the
mean, and at ss_cold the 1.25 V output of ph4 is still rising by 18 mV in the last 46 ns of the phase
and ends 1 mV below it. The output slews up at about 5 V/us, the 6.25 uA of the PMOS source into about
1.2 pF. The drawing adds about 220 fF of wiring, which makes the 1.25 V set at ss_cold 3.1 mV low
against the rest. The adder therefore stays undrawn in the column, with its estimated wire loads, until
the amplifier's upward slew or the adder's timing leaves room for the wiring. The adder's error bench
needs five input sets ahead of the measured ones, because the cascode bias of the three amplifiers
drifts for about 3 us after the operating point.

**Extracted amplifier stalls the static benches.** With the drawn col_amp in the column's
configuration, every loops run lost its operating point: dynamic and true gmin stepping and source
stepping failed, the transient fallback left every servoed output off its level, and a run took over
ten minutes. The noise bench needed dynamic gmin stepping for each of its 17 operating points and took
six minutes. The extracted amplifier itself is fine. Its coupling capacitors are open at DC, but they
change the matrix and its pivot order, and leaving out one 0.02 fF capacitor from IN to VBCN let four
loops that had failed together converge in 18 iterations. Newton was close to failing on the
schematic as well, for two reasons. The loops servo was a sigmoid of slope 100 V/V around the level, flat a
few millivolts away, so Newton got no direction from it. The servo now moves the input at unit slope
around REF, the input level of an amplifier in unity feedback, bounded to REF +/- 0.2 V by a tanh, and
every output lands within 0.25 mV of its level. Without the bound the servo found a false point with
the summing node near -1 V and the feedback switch conducting. Second, an amplifier in unity feedback
needed gmin stepping from its nodesets unless the input drain x was set as well (0.1 V). Every loops
run now converges directly, in 16 to 27 iterations at the three corners and three temperatures (about
56 CPU-seconds a run with the extracted amplifier), and so does every operating point of the noise
bench. The noise bench also had a bias with two idle load amplifiers for each of its 12
configurations. Each bias now feeds three configurations, as in the column. The figure moved by 0.01 %,
and a run takes 12 s on the schematic (80 s before) and 45 s extracted (six minutes before). On the
schematic the loops bench gives the same margins as with the old servo (72.25 against 72.27 degrees at
tt). The extracted amplifier costs about 2 degrees in every corner (70.1, 71.2 and 68.7 degrees at
tt, ss_cold and ff_hot, against 72.2, 73.1 and 71.0), which is its wiring, not the bench. Only the
crossing of ff, 1.62 V and -40 C still needs dynamic gmin stepping (1126 iterations), which converges.

**Adder drawn in facing rows.** The NMOS and PMOS halves of each transmission gate were at the two
ends of one row, so A, C and OUT ran across the whole cell. The PMOS row now faces the NMOS row across
the channel, each PMOS over its NMOS partner, the C switches sit next to the quiet devices and nearest
C2, and the gate nets run in channels of their own outside the rows. The wiring besides the
capacitors' own fringe fell from 38 to 36 fF on A, from 30 to 22 fF on C and from 24 to 16 fF on OUT.
The error spread over six sets hardly moved with it, and removing the extracted wiring piece by piece
showed why. Without any wiring the drawn adder gives the schematic's spread. The wiring on A, C and
OUT adds 0.01 mV at tt and at most 0.14 mV at ss_cold. About 0.4 fF from the summing nodes to other
nets, most of it SUM to NB2 across XSB, SUM to C and SUM to OUT, added 0.45 mV at tt, because its
charge follows the ph2 swing. The VCM shield between the NB2 and SUM tracks now runs their whole length
(SUM to NB2 0.17 to 0.05 fF), and C is wired over the capacitor row, 3 um above it, instead of through
the channel under the SUM stub (SUM to C 0.08 to 0.02 fF). The spread is still over the 0.73 mV share,
already as a schematic:

| Spread about the mean offset, mV | tt | ss_cold | ff_hot |
|---|---|---|---|
| schematic with the estimated wire loads | 1.01 | 1.44 | 0.78 |
| one-row drawing | 1.43 | 2.05 | 1.29 |
| facing rows, shield and C over the capacitors | 1.22 | 1.73 | 1.06 |

The adder bench now lets five input sets pass before it measures six, because the cascode gates of
the three amplifiers drift for about 3 us after the operating point, and it prints the spread about
the mean (adder_spread_mv), which the start-up calibration cannot remove. In every run the 0.45 V set
lands highest and the 1.25 V set lowest, with 1.5 to 5 mV/V of slope, and the schematic shows the
same trend, so what is left scales with the output level and does not come from the drawing.

**Accumulator gain 0.42 LSB at tt after the amplifier resize.** In every phi1 the accumulator's
amplifier sits in unity feedback near 0.5 V, and in every phi2 it must climb back to the accumulated
level, 1.27 V on a full-scale plane. With 6.25 uA in the load branch and the larger drains of the
300/2 cascode on its output, P was still 2 mV short at the end of the last phi2, and that charge was
lost when acc_t opened. The accumulator bench read 0.43 LSB nominal and up to 0.415 over mismatch,
against 0.37. The load branch now carries 8 uA of the same 10 uA (XM4 256/4, bleed 32/2), and the
row reads 0.19 to 0.37 LSB over the 8 samples, with no margin left. A 250 fF output capacitor made it
worse (0.42 LSB). The price is the amplifier's gain at ff, 1.62 V and 105 C, which fell from 66.5 to
64.6 dB at 1.29 V out.
