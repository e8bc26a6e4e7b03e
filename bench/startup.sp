Bodlyn bias core start-up

.include ../ip/bias_core.spice
.include ../ip/trim_mirror.spice

* ramp the supply of one copy
vsupply_ramp vdd_r 0 pwl(0 0 10u {vdd})
vcore_ramp vdd_r vcore_r 0
xcore_r iref_r imix_i_r imix_q_r icm_i_r icm_q_r vcas_r vcore_r 0 bias_core
xtrim_r iref_r ib_r 0 vdd_r vdd_r 0 vdd_r vdd_r 0 trim_mirror

* load the ramped copy with its next stages
xmix_i_r imix_i_r imix_i_r 0 0 sg13_lv_nmos w=2u l=0.5u
xmix_q_r imix_q_r imix_q_r 0 0 sg13_lv_nmos w=2u l=0.5u
xcm_i_r icm_i_r icm_i_r 0 0 sg13_lv_nmos w=1u l=0.5u
xcm_q_r icm_q_r icm_q_r 0 0 sg13_lv_nmos w=1u l=0.5u
xcas_r ib_r vcas_r mb_r 0 sg13_lv_nmos w=7u l=0.13u ng=2
xmb_r mb_r ib_r 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
xdec_r vcas_r 0 cap_cmim w=36u l=36u

* hold the other copy on its own DC supply
vsupply_forced vdd_f 0 {vdd}
vcore_forced vdd_f vcore_f 0
xcore_f iref_f imix_i_f imix_q_f icm_i_f icm_q_f vcas_f vcore_f 0 bias_core
xtrim_f iref_f ib_f 0 vdd_f vdd_f 0 vdd_f vdd_f 0 trim_mirror

* load the forced copy the same way
xmix_i_f imix_i_f imix_i_f 0 0 sg13_lv_nmos w=2u l=0.5u
xmix_q_f imix_q_f imix_q_f 0 0 sg13_lv_nmos w=2u l=0.5u
xcm_i_f icm_i_f icm_i_f 0 0 sg13_lv_nmos w=1u l=0.5u
xcm_q_f icm_q_f icm_q_f 0 0 sg13_lv_nmos w=1u l=0.5u
xcas_f ib_f vcas_f mb_f 0 sg13_lv_nmos w=7u l=0.13u ng=2
xmb_f mb_f ib_f 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
xdec_f vcas_f 0 cap_cmim w=36u l=36u

* start the forced core near its running point
.nodeset v(xcore_f.vn)=0.33 v(xcore_f.vp)=0.7 v(xcore_f.g)=0.72 v(xcore_f.x)=0.32

.control
save time i(vcore_ramp) i(vcore_forced) i(vsupply_ramp) i(vsupply_forced)
tran 5n 20u

* read the currents at the end of the run
let n = length(time)
let core_ramp = i(vcore_ramp)
let core_forced = i(vcore_forced)
let i_core_ramp_ua = core_ramp[n - 1] * 1e6
let i_core_forced_ua = core_forced[n - 1] * 1e6
let i_total_ramp_ua = -i(vsupply_ramp)[n - 1] * 1e6
let i_total_forced_ua = -i(vsupply_forced)[n - 1] * 1e6
print i_core_ramp_ua i_core_forced_ua i_total_ramp_ua i_total_forced_ua

* check both copies are flat over the last 1 us
let window = time ge (time[n - 1] - 1u)
let ramp_span = vecmax(core_ramp * window) - vecmin(core_ramp * window + (1 - window))
let forced_span = vecmax(core_forced * window) - vecmin(core_forced * window + (1 - window))
let target = core_forced[n - 1]
let flat = (ramp_span le 0.01 * target) and (forced_span le 0.01 * target)

* find the last time the ramped copy is outside 5 % of the forced one
let outside = abs(core_ramp - target) gt 0.05 * target
let last_outside = vecmax(outside * time)
let settled = outside[n - 1] eq 0

* require half the typical bias_core current (111 uA) in both copies
let alive = (i_core_forced_ua gt 55) and (i_core_ramp_ua gt 55)
if alive and flat and settled
  let startup_us = (last_outside - 10u) * 1e6
  if startup_us lt 0
    let startup_us = 0
  end
  print startup_us
else
  echo "no start-up figure: alive $&alive flat $&flat settled $&settled"
end
.endc
.end
