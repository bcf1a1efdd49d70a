offset: one zero-weighted conversion of the column, for a mismatch sample
.include column_rig.inc
.include ../build/offset/pixels.inc

.control
set num_threads=1
shell cp $ROOT/build/offset/column_vectors.hex column_vectors.hex
save v(xcol.r)
tran 1n 21.9u 0 20n
.endc
.end
