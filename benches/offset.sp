offset: one zero-weighted conversion of the column, for a mismatch sample
.include column_rig.inc
.include ../build/offset/pixels.inc

.control
set num_threads=1
shell cp $ROOT/build/offset/column_vectors.hex column_vectors.hex
save v(xcol.r) v(acc_fo_v)
tran 1n 21.9u 0 20n

* r_8 at the end of phase 97; phase 1 starts as Cf's far plate goes to the output
meas tran first_plane when v(acc_fo_v)=0.7 rise=1
let residue_moment = first_plane + 97*192.3077e-9 - 2e-9
meas tran residue find v(xcol.r) at=$&residue_moment
echo "residue_moment_s = $&residue_moment"
echo "residue_v = $&residue"
.endc
.end
