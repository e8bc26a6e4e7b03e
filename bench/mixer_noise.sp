Bodlyn mixer noise with the switches held

.include ../ip/mixer.spice
.include ../ip/cmfb.spice
.include ../ip/bias_core.spice

* KLU gives wrong noise, so keep the sparse solver
.option sparse

* supply each block on its own
vmix vdd_mix 0 {vdd}
vcm vdd_cm 0 {vdd}
vbias vdd_bias 0 {vdd}

* drive the RF ports from the tank's DC level through its real part
* The tank resistors are noiseless because the noise bench already counts the tank in the LNA.
vtank tank 0 {vdd}
vrf src_p tank dc 0 ac 1
rtank_p src_p rf_p 300 noisy=0
rtank_n tank rf_n 300 noisy=0
xw_rf_p rf_p 0 cparasitic c=40f
xw_rf_n rf_n 0 cparasitic c=40f

* hold lo_p high
vlo_high lo_high_s 0 {vdd}
vlo_low lo_low_s 0 0
rlo_p lo_high_s lo_p 50
rlo_n lo_low_s lo_n 50

* place the mixer and its loop
xmix rf_p rf_n lo_p lo_n if_p if_n vbp imix vdd_mix 0 mixer
xcm if_p if_n vbp icm vdd_cm 0 cmfb

* bias from the core, unused outputs into dummy diodes
xbias iref imix imix_spare icm icm_spare vcas vdd_bias 0 bias_core
xiref_load iref iref 0 0 sg13_lv_nmos w=2u l=0.5u
xmix_load imix_spare imix_spare 0 0 sg13_lv_nmos w=2u l=0.5u
xcm_load icm_spare icm_spare 0 0 sg13_lv_nmos w=1u l=0.5u

* load each IF output
cif_p if_p 0 2p
cif_n if_n 0 2p

* start the bias core near its running state
.nodeset v(xbias.vn)=0.31 v(xbias.vp)=0.73 v(vcas)=0.89

.control
op

* read block currents at the operating point
let i_mix_ma = -1e3 * i(vmix)
let i_cmfb_ma = -1e3 * i(vcm)
let i_bias_ma = -1e3 * i(vbias)
print i_mix_ma i_cmfb_ma i_bias_ma

* require half the typical current in every block
let alive = (i_mix_ma gt 0.6) and (i_cmfb_ma gt 0.016) and (i_bias_ma gt 0.055)

* The switching mixer's noise is estimated as this held figure times pi/2. Held, the whole tail
* current reaches the IF and the gain is gm R_L. Commutated by a +-1 square wave, the gain is
* (2/pi) gm R_L, while the white noise of the transconductor and bleed devices folds to the IF
* from both sidebands of every odd LO harmonic with a total weight of 1 (the sum of (2/(n pi))^2
* over n = +-1, +-3, ...), as held, and the load's noise does not move. The input-referred noise
* voltage therefore grows by pi/2 (3.9 dB). Left out: switch noise and flicker during the LO
* transitions, and the gain lost to the finite LO edges and to the tail capacitance at RF.

* Read the held mixer at the IF and at 300 MHz. At the IF the noise of the gate feed R_b, not yet
* filtered by the gate capacitance, and the flicker of the transconductor and bleed devices
* dominate, but commutation moves both to the LO harmonics. At 300 MHz the white floor is left
* within about 5 % of its power, and the output pole cancels in the input-referred figure.
ac lin 1 4.092meg 4.092meg
let held_gain = abs((v(if_p) - v(if_n)) / (v(rf_p) - v(rf_n)))
let tank_per_volt = abs(v(rf_p) - v(rf_n))
noise v(if_p, if_n) vrf lin 1 4.092meg 4.092meg
let held_if = inoise_spectrum * ac1.tank_per_volt
ac lin 1 300meg 300meg
let tank_per_volt = abs(v(rf_p) - v(rf_n))
noise v(if_p, if_n) vrf lin 1 300meg 300meg
let held_floor = inoise_spectrum * ac2.tank_per_volt

* print the held figures at the tank in nV per root Hz
if op1.alive
  let held_gain_db = db(ac1.held_gain)
  let held_if_nv = 1e9 * noise1.held_if
  let held_nv = 1e9 * noise2.held_floor
  print held_gain_db held_if_nv held_nv
else
  echo "no figure: a block runs below half its typical current"
end
.endc
.end
