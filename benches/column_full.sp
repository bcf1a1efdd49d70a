column_full: bench pixel, readout column and controller in d_cosim, full-scale sums
.include column_rig.inc
.include ../build/column_full/pixels.inc

.control
set num_threads=1
shell cp $ROOT/build/column_full/column_vectors.hex column_vectors.hex
save v(colr) v(cols) v(xcol.p) v(xcol.u) v(xcol.r) v(acc_fo_v) v(vdda) v(vrefp) v(vcm) v(vrefn) i(vdda) i(vrefp0) i(vcm0) i(vrefn0)
tran 1n 60.6u 0 20n
wrdata column.dat v(colr) v(cols) v(xcol.p) v(xcol.u) v(xcol.r) v(acc_fo_v) v(vdda) v(vrefp) v(vcm) v(vrefn) i(vdda) i(vrefp0) i(vcm0) i(vrefn0)
shell /usr/bin/python3 $ROOT/tools/cpu_seconds.py
.endc
.end
