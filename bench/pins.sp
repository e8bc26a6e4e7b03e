Bodlyn mixer pin capacitances: each LO pin held on and off at the LO, the IF pair at 4.092 MHz

.include ../ip/mixer.spice
.include ../ip/cmfb.spice
.include ../ip/bias_core.spice
.include drive.spice
.include drive_probes.spice

* supplies
vmix vdd_mix 0 {vdd}
vcm vdd_cm 0 {vdd}
vbias vdd_bias 0 {vdd}

* tank at its DC level through its real part
vrf_p rf_p_s 0 {vdd}
vrf_n rf_n_s 0 {vdd}
rtank_p rf_p_s rf_p 300
rtank_n rf_n_s rf_n 300

* hold lo_p high and lo_n low through 1 Mohm, so that each pin's admittance is its own
vlo_high lo_high 0 {vdd}
vlo_low lo_low 0 0
rlo_p lo_high lo_p 1meg
rlo_n lo_low lo_n 1meg

* mixer, its loop and the bias core
xmix rf_p rf_n lo_p lo_n if_p if_n vbp imix vdd_mix 0 mixer
xcm if_p if_n vbp icm vdd_cm 0 cmfb
xbias iref imix imix_spare icm icm_spare vcas vdd_bias 0 bias_core
xiref_load iref iref 0 0 sg13_lv_nmos w=2u l=0.5u
xmix_load imix_spare imix_spare 0 0 sg13_lv_nmos w=2u l=0.5u
xcm_load icm_spare icm_spare 0 0 sg13_lv_nmos w=2u l=0.5u

* unit test currents into each LO pin, one at a time, and across the IF pair
ilo_p 0 lo_p dc 0 ac 0
ilo_n 0 lo_n dc 0 ac 0
iif if_n if_p dc 0 ac 0

.nodeset v(xbias.vn)=0.31 v(xbias.vp)=0.73 v(vcas)=0.89

.control
op
.include band_control.spice
let i_mix_ma = -1e3 * i(vmix)
print i_mix_ma
let hold = v(lo_high)
if i_mix_ma lt 0.6
  echo "no figure: the mixer runs below half its typical current"
  quit 1
end

* LO pins, lo_p held on, lo_n held off
alter @ilo_p[acmag] = 1
ac lin 1 $flo $flo
let lo_p_on_ff = real(1e15 * imag(1 / v(lo_p)) / (2 * pi * frequency))
print lo_p_on_ff
alter @ilo_p[acmag] = 0
alter @ilo_n[acmag] = 1
ac lin 1 $flo $flo
let lo_n_off_ff = real(1e15 * imag(1 / v(lo_n)) / (2 * pi * frequency))
print lo_n_off_ff
alter @ilo_n[acmag] = 0

* IF pair driven differentially, so that the common-mode loop stays out; per pin to ground
alter @iif[acmag] = 1
ac lin 1 4.092meg 4.092meg
let if_ff = real(2e15 * imag(1 / (v(if_p) - v(if_n))) / (2 * pi * frequency))
print if_ff
alter @iif[acmag] = 0

* the other holding: lo_n on, lo_p off
setplot op1
alter @vlo_high[dc] = 0
alter @vlo_low[dc] = hold
op
alter @ilo_p[acmag] = 1
ac lin 1 $flo $flo
let lo_p_off_ff = real(1e15 * imag(1 / v(lo_p)) / (2 * pi * frequency))
print lo_p_off_ff
alter @ilo_p[acmag] = 0
alter @ilo_n[acmag] = 1
ac lin 1 $flo $flo
let lo_n_on_ff = real(1e15 * imag(1 / v(lo_n)) / (2 * pi * frequency))
print lo_n_on_ff
.endc
.end
