nasbiquad OTA transconductance bench
* ============================================================================
* ota_gm.sp  OTA transconductance against tail current
* ============================================================================

.include spice/nasbiquad_ota.spice

* ----------------------------------------------------------------------------
* Supply, inputs and load
* ----------------------------------------------------------------------------
vdd  vdd  0    {vdd}
vcm  cm   0    0.9
vdif dif  0    0
ep   inp  cm   dif  0    0.5
en   inn  cm   dif  0    -0.5
vout out  0    0.9
itl  0    tail 160n

xota vdd  0    inp  inn  out  tail nasbiquad_ota

.control
* ----------------------------------------------------------------------------
* Gm sweep
* ----------------------------------------------------------------------------
* The differential input runs in 5 mV steps inside a tail sweep of 10 nA
* steps from 60 nA, so the inner index 10 is the balanced point.
save i(vout) v(tail)
dc vdif -50m 50m 5m itl 60n 320n 10n
let iout   = i(vout)
let vtl    = v(tail)
let inner  = 21
let outer  = 27
let tails  = vector(outer)*10n + 60n
let gm     = vector(outer)
let gmwide = vector(outer)
let vsrc   = vector(outer)
let k = 0
while k < outer
  let base      = k*inner
  let gm[k]     = (iout[base+11] - iout[base+9])/10m*1e9
  let gmwide[k] = (iout[base+20] - iout[base])/100m*1e9
  let vsrc[k]   = vtl[base+10]
  let k = k + 1
end

let gm_80n  = gm[2]
let gm_120n = gm[6]
let gm_160n = gm[10]
let gm_200n = gm[14]
let gm_240n = gm[18]
let gm_280n = gm[22]
print gm_80n gm_120n gm_160n gm_200n gm_240n gm_280n
set gm_at_160n = "$&gm_160n"

* ----------------------------------------------------------------------------
* Tail needed for the target
* ----------------------------------------------------------------------------
* Target Gm = 2 pi 150 Hz x 10.5 pF, the effective replica capacitance.
let gm_target_ns  = 2*pi*150*10.5p*1e9
let itail_need_na = -1
let vtail_need_mv = -1
let wide_ratio    = -1
let k = 1
while k < outer
  if itail_need_na < 0
    if gm[k] >= gm_target_ns
      let frac          = (gm_target_ns - gm[k-1])/(gm[k] - gm[k-1])
      let itail_need_na = (tails[k-1] + frac*10n)*1e9
      let vtail_need_mv = (vsrc[k-1] + frac*(vsrc[k] - vsrc[k-1]))*1e3
      let wide_ratio    = (gmwide[k-1] + frac*(gmwide[k] - gmwide[k-1]))/gm_target_ns
    end
  end
  let k = k + 1
end
print gm_target_ns itail_need_na vtail_need_mv

* ----------------------------------------------------------------------------
* Large signal and headroom
* ----------------------------------------------------------------------------
* Chord Gm over +-50 mV against the small-signal Gm, at the needed tail.
let compress_50mv_pct = (1 - wide_ratio)*100
let vtail_280n_mv     = vsrc[22]*1e3
print compress_50mv_pct vtail_280n_mv

* ----------------------------------------------------------------------------
* Output resistance
* ----------------------------------------------------------------------------
alter itl dc = 160n
dc vout 0.85 0.95 0.05
let rout_gohm = -0.1/(i(vout)[2] - i(vout)[0])*1e-9
let gain_160n = rout_gohm*$gm_at_160n
print rout_gohm gain_160n
.endc

.end
