Switch drivers: edges into the lightest and heaviest switch groups of the column
.include ../circuits/driver.sp

VDD VDDA 0 {vdd}
VSUM NSUM 0 0.5
VMID NMID 0 0.85

* controller output with 1 ns edges through 1 kOhm
VIN INS 0 PWL(0 0 10n 0 11n {vdd} 60n {vdd} 61n 0)
RIN INS IN 1k

XSUM VDDA 0 IN SUMEN col_drv_sum
XTGL VDDA 0 IN LEN LENB col_drv_tg
XTGH VDDA 0 IN HEN HENB col_drv_tg

* heaviest summing-node switch, an adder's C2 switch
XLS NSUM SUMEN NSUM 0 sky130_fd_pr__nfet_01v8_lvt w=1.9 l=0.35 ad=0.55 as=0.55 pd=4.38 ps=4.38

* lightest plate group, the two threshold plates of the comparators
XLLN NMID LEN NMID 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLLP NMID LENB NMID VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* heaviest plate group, the far plate of an adder's C2
XLHN NMID HEN NMID 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLHP NMID HENB NMID VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* estimated wire loads
CW1 SUMEN 0 10f
CW2 LEN 0 10f
CW3 LENB 0 10f
CW4 HEN 0 10f
CW5 HENB 0 10f

.control
set num_threads=1
tran 10p 100n
let vhalf = v(vdda)[0] / 2
let in_rise = 0
let in_fall = 0
let sum_rise = 0
let sum_fall = 0
let len_rise = 0
let len_fall = 0
let lenb_rise = 0
let lenb_fall = 0
let hen_rise = 0
let hen_fall = 0
let henb_rise = 0
let henb_fall = 0
meas tran in_rise when v(in)=$&vhalf rise=1
meas tran in_fall when v(in)=$&vhalf fall=1
meas tran sum_rise when v(sumen)=$&vhalf rise=1
meas tran sum_fall when v(sumen)=$&vhalf fall=1
meas tran len_rise when v(len)=$&vhalf rise=1
meas tran len_fall when v(len)=$&vhalf fall=1
meas tran lenb_fall when v(lenb)=$&vhalf fall=1
meas tran lenb_rise when v(lenb)=$&vhalf rise=1
meas tran hen_rise when v(hen)=$&vhalf rise=1
meas tran hen_fall when v(hen)=$&vhalf fall=1
meas tran henb_fall when v(henb)=$&vhalf fall=1
meas tran henb_rise when v(henb)=$&vhalf rise=1

* first motion of each plate gate, 50 mV off its rail
let vlow = 0.05
let vhigh = v(vdda)[0] - 0.05
let len_leave_on = 0
let lenb_leave_on = 0
let hen_leave_on = 0
let henb_leave_on = 0
let len_leave_off = 0
let lenb_leave_off = 0
let hen_leave_off = 0
let henb_leave_off = 0
meas tran len_leave_on when v(len)=$&vlow rise=1
meas tran lenb_leave_on when v(lenb)=$&vhigh fall=1
meas tran hen_leave_on when v(hen)=$&vlow rise=1
meas tran henb_leave_on when v(henb)=$&vhigh fall=1
meas tran len_leave_off when v(len)=$&vhigh fall=1
meas tran lenb_leave_off when v(lenb)=$&vlow rise=1
meas tran hen_leave_off when v(hen)=$&vhigh fall=1
meas tran henb_leave_off when v(henb)=$&vlow rise=1

* every edge must be found
let found = 1
if in_rise eq 0 or in_fall eq 0 or sum_rise eq 0 or sum_fall eq 0
  let found = 0
end
if len_rise eq 0 or len_fall eq 0 or lenb_rise eq 0 or lenb_fall eq 0
  let found = 0
end
if hen_rise eq 0 or hen_fall eq 0 or henb_rise eq 0 or henb_fall eq 0
  let found = 0
end
if len_leave_on eq 0 or lenb_leave_on eq 0 or hen_leave_on eq 0 or henb_leave_on eq 0
  let found = 0
end
if len_leave_off eq 0 or lenb_leave_off eq 0 or hen_leave_off eq 0 or henb_leave_off eq 0
  let found = 0
end
if found eq 0
  echo "error: a driver edge was not found"
  quit 1
end

* a plate switch is on from its first gate edge and off after its last
let sum_on_ns = (sum_rise - in_rise) * 1e9
let sum_off_ns = (sum_fall - in_fall) * 1e9
let light_on_ns = (min(len_rise, lenb_fall) - in_rise) * 1e9
let light_off_ns = (max(len_fall, lenb_rise) - in_fall) * 1e9
let heavy_on_ns = (min(hen_rise, henb_fall) - in_rise) * 1e9
let heavy_off_ns = (max(hen_fall, henb_rise) - in_fall) * 1e9

* Plate switches turn on earliest on the light group and off latest on the heavy one, so the
* margins pair those.
let light_first_off = (min(len_fall, lenb_rise) - in_fall) * 1e9
let tg_on_ns = min(light_on_ns, heavy_on_ns)
let tg_off_ns = max(light_off_ns, heavy_off_ns)
let gap_ns = tg_on_ns - max(sum_off_ns, tg_off_ns)
let sum_gap_ns = sum_on_ns - tg_off_ns
let order_ns = light_first_off - sum_off_ns

* Any plate gate that moves couples charge into the loops, so every plate gate must stay still
* until the summing-node switches are open.
let leave_on = min(min(len_leave_on, lenb_leave_on), min(hen_leave_on, henb_leave_on)) - in_rise
let leave_off = min(min(len_leave_off, lenb_leave_off), min(hen_leave_off, henb_leave_off)) - in_fall
let quiet_ns = min(leave_on, leave_off) * 1e9 - sum_off_ns
echo "sum_on_ns = $&sum_on_ns"
echo "sum_off_ns = $&sum_off_ns"
echo "light_on_ns = $&light_on_ns"
echo "light_off_ns = $&light_off_ns"
echo "heavy_on_ns = $&heavy_on_ns"
echo "heavy_off_ns = $&heavy_off_ns"
echo "gap_ns = $&gap_ns"
echo "sum_gap_ns = $&sum_gap_ns"
echo "order_ns = $&order_ns"
echo "quiet_ns = $&quiet_ns"
.endc
.end
