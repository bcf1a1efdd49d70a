Switch drivers: delays into a full switch-group load
.include ../circuits/driver.sp

VDD VDDA 0 {vdd}
VSUM NSUM 0 0.5
VMID NMID 0 0.85

* controller output with 1 ns edges through 1 kOhm
VIN INS 0 PWL(0 0 10n 0 11n {vdd} 60n {vdd} 61n 0)
RIN INS IN 1k

XSUM VDDA 0 IN SUMEN col_drv_sum
XTG VDDA 0 IN TGEN TGENB col_drv_tg

* switch groups, 30 um of low-Vt gate each
XLS NSUM SUMEN NSUM 0 sky130_fd_pr__nfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.6 ps=60.6
XLN NMID TGEN NMID 0 sky130_fd_pr__nfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.6 ps=60.6
XLP NMID TGENB NMID VDDA sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.6 ps=60.6

* estimated wire loads
CW1 SUMEN 0 10f
CW2 TGEN 0 10f
CW3 TGENB 0 10f

.control
set num_threads=1
tran 10p 100n
let vhalf = v(vdda)[0] / 2
let in_rise = 0
let in_fall = 0
let sum_rise = 0
let sum_fall = 0
let en_rise = 0
let en_fall = 0
let enb_rise = 0
let enb_fall = 0
meas tran in_rise when v(in)=$&vhalf rise=1
meas tran in_fall when v(in)=$&vhalf fall=1
meas tran sum_rise when v(sumen)=$&vhalf rise=1
meas tran sum_fall when v(sumen)=$&vhalf fall=1
meas tran en_rise when v(tgen)=$&vhalf rise=1
meas tran en_fall when v(tgen)=$&vhalf fall=1
meas tran enb_fall when v(tgenb)=$&vhalf fall=1
meas tran enb_rise when v(tgenb)=$&vhalf rise=1

* every edge must be found
let found = 1
if in_rise eq 0 or in_fall eq 0
  let found = 0
end
if sum_rise eq 0 or sum_fall eq 0 or en_rise eq 0 or en_fall eq 0 or enb_rise eq 0 or enb_fall eq 0
  let found = 0
end
if found eq 0
  echo "error: a driver edge was not found"
  quit 1
end

* the switch is on from the first gate edge and off after the last
let sum_on_ns = (sum_rise - in_rise) * 1e9
let sum_off_ns = (sum_fall - in_fall) * 1e9
let tg_on_ns = (min(en_rise, enb_fall) - in_rise) * 1e9
let tg_off_ns = (max(en_fall, enb_rise) - in_fall) * 1e9
let gap_ns = tg_on_ns - max(sum_off_ns, tg_off_ns)
let sum_gap_ns = sum_on_ns - tg_off_ns
echo "sum_on_ns = $&sum_on_ns"
echo "sum_off_ns = $&sum_off_ns"
echo "tg_on_ns = $&tg_on_ns"
echo "tg_off_ns = $&tg_off_ns"
echo "gap_ns = $&gap_ns"
echo "sum_gap_ns = $&sum_gap_ns"
.endc
.end
