Bodlyn mixer common-mode loop gain, broken at vbp

.include ../ip/mixer.spice
.include ../ip/cmfb.spice
.include ../ip/bias_core.spice

* supply each block on its own
vmix vdd_mix 0 {vdd}
vcm vdd_cm 0 {vdd}
vbias vdd_bias 0 {vdd}

* hold the RF ports at the tank's DC level through its real part
vrf src 0 {vdd}
rtank_p src rf_p 300
rtank_n src rf_n 300

* hold the LO
vlo_high lo_high_s 0 {vdd}
vlo_low lo_low_s 0 0
rlo_p lo_high_s lo_p 50
rlo_n lo_low_s lo_n 50

* break the loop between the amplifier and the bleed gates
xmix rf_p rf_n lo_p lo_n if_p if_n vbp_mix imix vdd_mix 0 mixer
xcm if_p if_n vbp_amp icm vdd_cm 0 cmfb
vinject vbp_mix vbp_amp dc 0 ac 0
iinject 0 vbp_mix dc 0 ac 0

* bias from the core, unused outputs into dummy diodes
xbias iref imix imix_spare icm icm_spare vcas vdd_bias 0 bias_core
xiref_load iref iref 0 0 sg13_lv_nmos w=2u l=0.5u
xmix_load imix_spare imix_spare 0 0 sg13_lv_nmos w=2u l=0.5u
xcm_load icm_spare icm_spare 0 0 sg13_lv_nmos w=1u l=0.5u

* load each IF output
cif_p if_p 0 2p
cif_n if_n 0 2p

* kick both IF outputs with 100 uA for 20 ns in the transient
ikick_p 0 if_p pulse(0 100u 100n 1n 1n 20n 1)
ikick_n 0 if_n pulse(0 100u 100n 1n 1n 20n 1)

* copy the amplifier device that drives vbp
* Extraction renames xmb, so a twin on the bench reads its Vdsat. The twin sits on unit-gain
* copies of the labelled nets amp, ref and tail, so it loads nothing and sees the drawn loop's
* own bias. It draws no mismatch, so in a mismatch sample it reads the nominal device there.
* A net that loses its label is left floating, and the operating point then fails.
eamp_d twin_d 0 xcm.amp 0 1
eamp_g twin_g 0 xcm.ref 0 1
eamp_s twin_s 0 xcm.tail 0 1
xamp_twin twin_d twin_g twin_s 0 sg13_lv_nmos w=2u l=8u ng=1 mm_ok=0 ; xmb of the loop

* start the bias core near its running state
.nodeset v(xbias.vn)=0.31 v(xbias.vp)=0.73 v(vcas)=0.89

.control
op

* read block currents at the operating point
let i_mix_ma = -1e3 * i(vmix)
let i_cmfb_ma = -1e3 * i(vcm)
let i_bias_ma = -1e3 * i(vbias)
print i_mix_ma i_cmfb_ma i_bias_ma
let alive = (i_mix_ma gt 0.6) and (i_cmfb_ma gt 0.016) and (i_bias_ma gt 0.055)

* read the amplifier device that drives vbp
let amp_vds_v = v(xcm.amp) - v(xcm.tail)
let amp_vdsat_v = @n.xamp_twin.nsg13_lv_nmos[vdss]
let amp_headroom_v = amp_vds_v - amp_vdsat_v
print amp_vds_v amp_vdsat_v amp_headroom_v

* measure the IF common mode against 0.805 vdd
let if_cm_v = (v(if_p) + v(if_n)) / 2
let cm_target_v = 0.805 * v(vdd_mix)
let cm_error_mv = 1e3 * abs(if_cm_v - cm_target_v)
if alive
  print if_cm_v cm_target_v cm_error_mv
end

* inject a voltage
alter vinject acmag=1
ac dec 40 10k 1g
let tv = -v(vbp_amp) / v(vbp_mix)

* inject a current
alter vinject acmag=0
alter iinject acmag=1
ac dec 40 10k 1g

* combine both injections
* i(vinject) flows from the mixer side into the amplifier.
let ti = i(vinject) / (1 - i(vinject))
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)

* find the unity-gain crossing by interpolating in log frequency
let points = length(loop_db)
let f = real(frequency)
let k = 0
let found = 0
while k lt points - 1
  if found eq 0
    if (loop_db[k] ge 0) and (loop_db[k + 1] lt 0)
      let share = loop_db[k] / (loop_db[k] - loop_db[k + 1])
      let ugf_hz = exp(ln(f[k]) + share * (ln(f[k + 1]) - ln(f[k])))
      let phase_deg = loop_deg[k] + share * (loop_deg[k + 1] - loop_deg[k])
      let found = 1
    end
  end
  let k = k + 1
end

if op1.alive and found
  let dc_gain_db = loop_db[0]
  let ugf_mhz = ugf_hz / 1e6
  let phase_margin_deg = 180 + phase_deg
  print dc_gain_db ugf_mhz phase_margin_deg
else
  echo "no figure: a block runs below half its typical current, or the loop gain never crosses 0 dB"
end

* check that the common mode comes back after the kick
* The mirror's input leg is a loop of its own, which the loop gain above does not break.
tran 0.2n 600n
let cm_tran = (v(if_p) + v(if_n)) / 2
meas tran cm_settled avg cm_tran from=500n to=600n
if op1.alive
  let kick_error_mv = 1e3 * abs(cm_settled - op1.if_cm_v)
  print kick_error_mv
end
.endc
.end
