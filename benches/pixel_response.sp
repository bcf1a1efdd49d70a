pixel_response: line difference that the bench pixel delivers for a photocurrent, after one exposure
.include pixel.sp

.param photocurrent=40n

VPIX VPIX 0 3.3
IBSINK VPIX VBSINK 20u
XKB VBSINK VBSINK 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
VRESET reset_level_source 0 1.35
RRESET reset_level_source VRST 100

* one exposure as tools/make_vectors.py writes it, row 0 selected after it
VPIXRST rst_source 0 PWL(0 3.3 700n 3.3 705n 0 2300n 0 2305n 3.3)
RPIXRST rst_source PIXRST 1k
VPIXSHR shr_source 0 PWL(0 0 200n 0 205n 3.3 600n 3.3 605n 0)
RPIXSHR shr_source PIXSHR 1k
VPIXSHS shs_source 0 PWL(0 0 200n 0 205n 3.3 2200n 3.3 2205n 0)
RPIXSHS shs_source PIXSHS 1k
VROW row_source 0 PWL(0 0 2500n 0 2501n 3.3)
RROW row_source ROW0 1k
IPH PD0 0 {photocurrent}
XPIX VPIX 0 VBSINK VRST PIXRST PIXSHR PIXSHS COLR COLS ROW0 0 0 0 0 0 0 0
+ PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 pixel_column

.control
set num_threads=1
foreach current 0 20n 40n 45n 50n
  alterparam photocurrent=$current
  reset
  tran 1n 3000n 0 5n
  let line_difference = v(colr) - v(cols)
  meas tran difference find line_difference at=2900n
  meas tran reset_line find v(colr) at=2900n
  echo "photocurrent $current: difference $&difference V, reset line $&reset_line V"
end
.endc
.end
