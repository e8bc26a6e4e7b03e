Bodlyn top transient: RF at the band, LO running, I and Q at 4.092 MHz

.include ../ip/bodlyn.spice
.include network.spice
.include trim_pins.spice
.include drive.spice
.include drive_probes.spice

* 1 pS from every node to ground. Without it the transient at ff_hot stopped with its time step
* at 2e-23 s, at 148 ns on an extracted loop's rppd joint or at 252 ns on rf_in, as the order of the
* extracted couplings moved the point; 1 pA at 1.2 V a node loads nothing that the bench measures.
.option rshunt=1e12

* supplies
vlna vdd_lna 0 {vsup}
vmix vdd_mix 0 {vsup}
vbias vdd_bias 0 {vsup}

* RF from 50 ohm at prf_dbm available, through the off-chip network
vrf src 0 sin(0 {vsrc_peak} {frf})
rsrc src rf_in 50
xnet rf_in rf_p rf_n network

* LO, rail to rail through 50 ohm, Q lagging I by 90 degrees
* Each pair starts with one side high, so the operating point holds every mixer's switches
vloip lo_ip_s 0 pulse({vsup} 0 {tlo/2} {tedge} {tedge} {tlo/2-tedge} {tlo})
vloin lo_in_s 0 pulse(0 {vsup} {tlo/2} {tedge} {tedge} {tlo/2-tedge} {tlo})
vloqp lo_qp_s 0 pulse(0 {vsup} {tlo/4} {tedge} {tedge} {tlo/2-tedge} {tlo})
vloqn lo_qn_s 0 pulse({vsup} 0 {tlo/4} {tedge} {tedge} {tlo/2-tedge} {tlo})
rloip lo_ip_s lo_ip 50
rloin lo_in_s lo_in 50
rloqp lo_qp_s lo_qp 50
rloqn lo_qn_s lo_qn 50

* IF loads
cifip if_ip 0 2p
cifin if_in 0 2p
cifqp if_qp 0 2p
cifqn if_qn 0 2p

xdut rf_p rf_n lo_ip lo_in lo_qp lo_qn if_ip if_in if_qp if_qn t4 t3 t2 t1 t0
+ vdd_lna vdd_mix vdd_bias 0 bodlyn

* copy each switch held on at the operating point
* Extraction renames the switches, so twins on the bench read their thresholds. Each twin
* sits on unit-gain copies of its switch's gate, drain and labelled tail, so it loads nothing
* and sees the drawn mixer's own bias, which a schematic deck apart would not.
* A tail that loses its label is left floating, and the operating point then fails.
* The transient runs without the twins.
.subckt switch_twin drain gate source
edrain twin_d 0 drain 0 1
egate twin_g 0 gate 0 1
esource twin_s 0 source 0 1
xswitch twin_d twin_g twin_s 0 sg13_lv_nmos w=18u l=0.13u ng=6 mm_ok=0 ; xs1 to xs4 of the mixer, no mismatch draw of its own
.ends switch_twin
.param switch_twins=1
.if (switch_twins == 1)
xtwin_i1 if_ip lo_ip xdut.xmix_i.tail_p switch_twin
xtwin_i4 if_in lo_ip xdut.xmix_i.tail_n switch_twin
xtwin_q2 if_qn lo_qn xdut.xmix_q.tail_p switch_twin
xtwin_q3 if_qp lo_qn xdut.xmix_q.tail_n switch_twin
.endif

* start the operating point near the running core
.nodeset v(xdut.xbias.vn)=0.31 v(xdut.xbias.vp)=0.73 v(xdut.vcas)=1.0 v(xdut.ib)=0.57

.control
.include trim_control.spice
.include band_control.spice

* read the threshold of each held switch through its twin
let vth_i1 = @n.xtwin_i1.xswitch.nsg13_lv_nmos[vth]
let vth_i4 = @n.xtwin_i4.xswitch.nsg13_lv_nmos[vth]
let vth_q2 = @n.xtwin_q2.xswitch.nsg13_lv_nmos[vth]
let vth_q3 = @n.xtwin_q3.xswitch.nsg13_lv_nmos[vth]
print vth_i1 vth_i4 vth_q2 vth_q3

* Run no transient for a part that the trim refused, so top.raw is never written.
if $trim_ok = 0
  echo "in-deck trim refused the part: no figure"
else
  * take the twins out
  alterparam switch_twins = 0
  reset

  save v(rf_p) v(rf_n) v(if_ip) v(if_in) v(if_qp) v(if_qn) v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) i(vlna) i(vmix) i(vbias) v(vdd_lna)

  * settle 0.08 us, then one IF period for the DFT
  * Truncation error is loosened for this transient alone. trtol 20 or reltol 3e-4 moves the gain by over 0.02 dB.
  option trtol=10
  tran 16p 0.325u 0.080u 16p
  write top.raw v(rf_p) v(rf_n) v(if_ip) v(if_in) v(if_qp) v(if_qn) v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) i(vlna) i(vmix) i(vbias) v(vdd_lna)
  rusage time tranpoints accept rejected trantime
end
.endc
.end
