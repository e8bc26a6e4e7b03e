* Drive, block currents and alive guard of a model block deck

* print the drive from its probes
set numdgt=12
let prf_dbm = v(drive_prf_dbm)
let vsrc_peak = v(drive_vsrc_peak)
let frf = v(drive_frf)
let flo = v(drive_flo)
let tlo = v(drive_tlo)
let tedge = v(drive_tedge)
print prf_dbm vsrc_peak frf flo tlo tedge

* read the block currents
let i_lna_ma = -1e3 * i(vlna)
let i_mix_ma = -1e3 * i(vmix)
let i_bias_ma = -1e3 * i(vbias)
print i_lna_ma i_mix_ma i_bias_ma
echo "trim_ok = $trim_ok"

* require a fused code and half the typical current in every block
let alive = 0
if $trim_ok = 1
  let alive = (i_lna_ma ge 1.515) and (i_mix_ma ge 1.25) and (i_bias_ma ge 0.15)
end
print alive
