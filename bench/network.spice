* Off-chip input network

.subckt network in rf_p rf_n
.param w0={w_band} q=30
.param l_balun={net_l_balun} c_balun={net_c_balun} c_block=100p l_gate={net_l_gate}

* lattice balun, 50 ohm to 200 ohm differential
l_bal_p in bal_p_1 {l_balun}
r_bal_p bal_p_1 bal_p {w0*l_balun/q}
c_bal_n in bal_n_1 {c_balun}
r_bal_n bal_n_1 bal_n {1/(w0*c_balun*q)}
c_bal_p 0 bal_p_2 {c_balun}
r_bal_p_2 bal_p_2 bal_p {1/(w0*c_balun*q)}
l_bal_n 0 bal_n_2 {l_balun}
r_bal_n_2 bal_n_2 bal_n {w0*l_balun/q}

* DC blocks
c_block_p bal_p block_p_1 {c_block}
r_block_p block_p_1 block_p {1/(w0*c_block*q)}
c_block_n bal_n block_n_1 {c_block}
r_block_n block_n_1 block_n {1/(w0*c_block*q)}

* gate inductors
l_gate_p block_p gate_p_1 {l_gate}
r_gate_p gate_p_1 rf_p {w0*l_gate/q}
l_gate_n block_n gate_n_1 {l_gate}
r_gate_n gate_n_1 rf_n {w0*l_gate/q}
.ends network
