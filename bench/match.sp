Bodlyn input match at the band through the off-chip network

.include ../ip/bodlyn.spice
.include network.spice
.include trim_pins.spice
.include drive.spice
.include drive_probes.spice

* supplies
vlna vdd_lna 0 {vsup}
vmix vdd_mix 0 {vsup}
vbias vdd_bias 0 {vsup}

* RF port, 50 ohm
vrf src 0 dc 0 ac 1
rsrc src rf_in 50
xnet rf_in rf_p rf_n network

* LO held, I and Q switches static
vloip lo_ip_s 0 {vsup}
vloin lo_in_s 0 0
vloqp lo_qp_s 0 {vsup}
vloqn lo_qn_s 0 0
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

* start the bias core near its running state
.nodeset v(xdut.xbias.vn)=0.31 v(xdut.xbias.vp)=0.73 v(xdut.vcas)=1.0 v(xdut.ib)=0.57

.control
.include trim_control.spice
.include band_control.spice

let i_lna_ma = -1e3 * i(vlna)
let i_mix_ma = -1e3 * i(vmix)
let i_bias_ma = -1e3 * i(vbias)
print i_lna_ma i_mix_ma i_bias_ma

* Print no figure for a part that the trim refused or a core under half its typical currents.
if $trim_ok = 0
  echo "in-deck trim refused the part: no figure"
else
  if i_lna_ma < 1.52 | i_mix_ma < 1.15 | i_bias_ma < 0.12
    echo "operating point below half the typical currents: no figure"
  else
    let m1_vds_v = v(xdut.xlna.d_p) - v(xdut.xlna.s_p)
    print m1_vds_v
    ac lin 1 $frf $frf
    let zin = v(rf_in) / ((v(src) - v(rf_in)) / 50)
    let s11_db = db((zin - 50) / (zin + 50))
    print s11_db
  end
end
.endc
.end
