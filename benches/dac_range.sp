nasbiquad DAC range bench
* ============================================================================
* dac_range.sp  tail DAC range, bank matching and leakage
* ============================================================================

.include spice/nasbiquad_dac.spice

* ----------------------------------------------------------------------------
* Supplies and logic levels
* ----------------------------------------------------------------------------
* Each DAC has its own supply and bias source, so each current is read alone.
vhi  hi    0    {vdd}
vlo  lo    0    0
vd0  vdd0  0    {vdd}
vd12 vdd12 0    {vdd}
vd31 vdd31 0    {vdd}
vdnc vddnc 0    {vdd}
vdof vddof 0    {vdd}

* ----------------------------------------------------------------------------
* Bias currents
* ----------------------------------------------------------------------------
ib0  ib0   0    20n
rb0  ib0   0    1g
ib12 ib12  0    20n
rb12 ib12  0    1g
ib31 ib31  0    20n
rb31 ib31  0    1g
ibnc ibnc  0    20n
rbnc ibnc  0    1g
ibof ibof  0    20n
rbof ibof  0    1g

* ----------------------------------------------------------------------------
* DACs at codes 0, 12 and 31, replica off, and powered down
* ----------------------------------------------------------------------------
*               IBIAS EN CALEN B0 B1 B2 B3 B4 TAIL1 TAIL2 TAILR
x0   vdd0  0    ib0  hi hi    lo lo lo lo lo t01   t02   t0r   nasbiquad_dac
x12  vdd12 0    ib12 hi hi    lo lo hi hi lo t121  t122  t12r  nasbiquad_dac
x31  vdd31 0    ib31 hi hi    hi hi hi hi hi t311  t312  t31r  nasbiquad_dac
xnc  vddnc 0    ibnc hi lo    lo lo hi hi lo tnc1  tnc2  tncr  nasbiquad_dac
xof  vddof 0    ibof lo hi    hi hi hi hi hi tof1  tof2  tofr  nasbiquad_dac

* tail loads at the pair source voltage
vt01  t01  0    0.8
vt02  t02  0    0.8
vt0r  t0r  0    0.8
vt121 t121 0    0.8
vt122 t122 0    0.8
vt12r t12r 0    0.8
vt311 t311 0    0.8
vt312 t312 0    0.8
vt31r t31r 0    0.8
vtnc1 tnc1 0    0.8
vtnc2 tnc2 0    0.8
vtncr tncr 0    0.8
vtof1 tof1 0    0.8
vtof2 tof2 0    0.8
vtofr tofr 0    0.8

.control
* ----------------------------------------------------------------------------
* Range and matching
* ----------------------------------------------------------------------------
save i(vt01) i(vt121) i(vt122) i(vt12r) i(vt311) i(vtncr) i(vtof1) i(vtof2) i(vtofr) i(vd12) i(vdof)
op
let itail_c0_na  = i(vt01)*1e9
let itail_c12_na = i(vt121)*1e9
let itail_c31_na = i(vt311)*1e9
let bank2_err_pct = (i(vt122)/i(vt121) - 1)*100
let bankr_err_pct = (i(vt12r)/i(vt121) - 1)*100
let span_ratio    = i(vt311)/i(vt01)
print itail_c0_na itail_c12_na itail_c31_na span_ratio
print bank2_err_pct bankr_err_pct

* ----------------------------------------------------------------------------
* Leakage and static current
* ----------------------------------------------------------------------------
* Supply currents less the tails, so only the reference and logic remain.
let ileak_off_pa  = (i(vtof1) + i(vtof2) + i(vtofr))*1e12
let ileak_cal_pa  = i(vtncr)*1e12
let idd_on_na     = (-i(vd12) - i(vt121) - i(vt122) - i(vt12r))*1e9
let idd_off_na    = -i(vdof)*1e9
print ileak_off_pa ileak_cal_pa idd_on_na idd_off_na

* ----------------------------------------------------------------------------
* Output compliance
* ----------------------------------------------------------------------------
* Highest tail voltage at code 31 that keeps the current within 1 %.
dc vt311 0.4 2.0 0.01
let itail = i(vt311)
let nominal = itail[40]
let compliance_v = 0
let k = 0
while k < length(itail)
  if abs(itail[k]/nominal - 1) < 0.01
    let compliance_v = 0.4 + k*0.01
  end
  let k = k + 1
end
print compliance_v
.endc

.end
