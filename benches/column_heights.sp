column_heights: bench pixel, readout column and controller in d_cosim, sums at H = 1, 2 and 8
.include column_rig.inc
.include ../build/column_heights/pixels.inc

.control
set num_threads=1
shell cp $ROOT/build/column_heights/column_vectors.hex column_vectors.hex
save v(colr) v(cols) v(xcol.p) v(xcol.u) v(xcol.r) v(acc_fo_v) v(vdda) v(vrefp) v(vcm) v(vrefn) i(vdda) i(vrefp0) i(vcm0) i(vrefn0)
tran 1n 272.1u 0 20n
wrdata column.dat v(colr) v(cols) v(xcol.p) v(xcol.u) v(xcol.r) v(acc_fo_v) v(vdda) v(vrefp) v(vcm) v(vrefn) i(vdda) i(vrefp0) i(vcm0) i(vrefn0)
shell /usr/bin/python3 $ROOT/tools/cpu_seconds.py
.endc
.end
