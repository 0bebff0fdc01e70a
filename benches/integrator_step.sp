nasbiquad integrator bench
* ============================================================================
* integrator_step.sp  chopped step on the replica integrator
* ============================================================================

.include spice/nasbiquad_ota.spice
.include spice/nasbiquad_ladder.spice
.include spice/nasbiquad_integrator.spice
.include spice/nasbiquad_comparator.spice

.param tclk  = 30.517578u
.param tedge = 2n
.param t_en  = {1*tclk}
.param t_rst = {33*tclk}
.param t_ph1 = {35*tclk}
.param t_ph2 = {51*tclk}
.param t_stb = {67*tclk}
.param t_end = {68*tclk}

* ----------------------------------------------------------------------------
* Supply, reference and replica tail
* ----------------------------------------------------------------------------
vdd   vdd   0    pwl(0 0 10u {vdd})
vref0 vref0 0    pwl(0 0 10u 1.2)
rref  vref0 vref 1k
itail vdd   tail pwl(0 0 10u 120n)

* ----------------------------------------------------------------------------
* Engine outputs through kit buffers
* ----------------------------------------------------------------------------
ven  en0  0 pwl(0 0 {t_en}  0 {t_en+tedge}  {vdd})
vrst rst0 0 pwl(0 0 {t_rst} 0 {t_rst+tedge} {vdd} {t_ph1} {vdd} {t_ph1+tedge} 0)
vph1 ph10 0 pwl(0 0 {t_ph1} 0 {t_ph1+tedge} {vdd} {t_ph2} {vdd} {t_ph2+tedge} 0)
vph2 ph20 0 pwl(0 0 {t_ph2} 0 {t_ph2+tedge} {vdd} {t_stb} {vdd} {t_stb+tedge} 0)
vstb stb0 0 pwl(0 0 {t_stb} 0 {t_stb+tedge} {vdd} {t_end} {vdd} {t_end+tedge} 0)

xben  en0  0 0 vdd vdd en  sky130_fd_sc_hd__buf_1
xbrst rst0 0 0 vdd vdd rst sky130_fd_sc_hd__buf_1
xbph1 ph10 0 0 vdd vdd ph1 sky130_fd_sc_hd__buf_1
xbph2 ph20 0 0 vdd vdd ph2 sky130_fd_sc_hd__buf_1
xbstb stb0 0 0 vdd vdd stb sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* Calibration front end around the replica
* ----------------------------------------------------------------------------
xlad 0 vref en vcm vstep vth nasbiquad_ladder
xint vdd 0 vcm vstep rst ph1 ph2 vp vn vo vc nasbiquad_integrator
xcmp vdd 0 vc vth stb cmp nasbiquad_comparator
xota vdd 0 vpo vn vo tail nasbiquad_ota

* replica input offset, stepped to 5 mV in the second run
vos vpo vp dc 0

* next stage on the comparator output
xbcmp cmp 0 0 vdd vdd cmp_buf sky130_fd_sc_hd__buf_1

.control
save v(vc) v(vcm) v(vstep)

tran 1u 2075.2u uic
meas tran vc_a    find v(vc)    at=2044.672u
meas tran vcm_a   find v(vcm)   at=2044.672u
meas tran vstep_a find v(vstep) at=2044.672u
let vc_drop_mv = 1000*(vcm_a - vc_a)
let vc_ratio   = (vcm_a - vc_a)/(vstep_a - vcm_a)
print vc_drop_mv vc_ratio
set drop_clean = "$&vc_drop_mv"

alter vos dc = 5m
tran 1u 2075.2u uic
meas tran vc_b  find v(vc)  at=2044.672u
meas tran vcm_b find v(vcm) at=2044.672u
let vc_drop_offset_mv = 1000*(vcm_b - vc_b)
let vc_offset_shift_mv = vc_drop_offset_mv - $drop_clean
print vc_drop_offset_mv vc_offset_shift_mv
.endc

.end
