amp_gain: adder amplifier open-loop gain with its output held at 0.85 V
.include ../circuits/bias.sp

* supply and bias
VDD VDDA 0 {vdd}
XB VDDA 0 VBP VBCP VBCN VBN VBPC col_bias

* amplifier with the adder's ph4 load of about 0.5 pF
XA VDDA 0 VBP VBCP VBCN G OUT col_amp
XCL1 OUT 0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
XCL2 OUT 0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2

* input: AC through a large coupling capacitor, DC from a servo behind a 1e12 H choke
* The servo is bounded to 0.35..0.75 V so that the operating point can't settle with the gate far below ground.
* Its slope of 200 V/V from the output holds 0.85 V within a millivolt for any gate voltage in that range
* (the low-Vt input wants 0.45 V at ff_hot).
VAC acs 0 dc 0 ac 1
CAC acs G 1u
Ls G sv 1e12
Es sv 0 vol='0.35 + 0.4/(1 + exp(-2000*(V(OUT) - 0.85)))'
.nodeset v(G)=0.55

.control
set num_threads=1
op
let vout_op = v(out)
echo "output at the operating point: $&vout_op V, gate at $&v(g) V"
if abs(vout_op - 0.85) > 0.01
  echo "error: the servo did not hold the output at 0.85 V"
  quit 1
end
ac dec 10 1 1e9
let gain = db(v(out)/v(g))
let dc_gain_db = gain[0]
meas ac ugf when vdb(out)=0 fall=1
echo "dc_gain_db = $&dc_gain_db"
.endc
.end
