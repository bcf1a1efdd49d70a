column_random: bench pixel, readout column and controller in d_cosim, random signed sums
.include column_rig.inc
.include ../build/column_random/pixels.inc

.control
set num_threads=1
* ngspice drops trtol to 1 with XSPICE devices present, which doubles the time points. At 7 the
* comparator latches of the schematic column did not regenerate, at 3 they do at every corner.
set xtrtol=3
shell cp $ROOT/build/column_random/column_vectors.hex column_vectors.hex
save v(colr) v(cols) v(xcol.p) v(xcol.u) v(xcol.r) v(acc_fo_v) v(vdda) v(vrefp) v(vcm) v(vrefn) i(vdda) i(vrefp0) i(vcm0) i(vrefn0)
tran 1n 79.8u 0 20n
wrdata column.dat v(colr) v(cols) v(xcol.p) v(xcol.u) v(xcol.r) v(acc_fo_v) v(vdda) v(vrefp) v(vcm) v(vrefn) i(vdda) i(vrefp0) i(vcm0) i(vrefn0)
shell /usr/bin/python3 $ROOT/tools/cpu_seconds.py
.endc
.end
