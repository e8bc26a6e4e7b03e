* Block currents of the I/Q pair at the operating point

* read block currents
let i_mix_i_ma = -1e3 * i(vmix_i)
let i_mix_q_ma = -1e3 * i(vmix_q)
let i_cmfb_i_ma = -1e3 * i(vcm_i)
let i_cmfb_q_ma = -1e3 * i(vcm_q)
let i_bias_ma = -1e3 * i(vbias)
print i_mix_i_ma i_mix_q_ma i_cmfb_i_ma i_cmfb_q_ma i_bias_ma

* require half the typical current in every block
let alive = (i_mix_i_ma gt 0.6) and (i_mix_q_ma gt 0.6)
let alive = alive and (i_cmfb_i_ma gt 0.016) and (i_cmfb_q_ma gt 0.016)
let alive = alive and (i_bias_ma gt 0.055)
