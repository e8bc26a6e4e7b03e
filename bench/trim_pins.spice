* Trim pins and probes for the in-deck trim

* trim state: code 13 at 1.2 V until the control fragment fuses a code
.param trim_on=1
.param trim_t4=0 trim_t3=1 trim_t2=1 trim_t1=0 trim_t0=1
.param vsup={1.2*trim_on+vdd*(1-trim_on)}

* trim pins
vt4 t4 0 {vsup*trim_t4}
vt3 t3 0 {vsup*trim_t3}
vt2 t2 0 {vsup*trim_t2}
vt1 t1 0 {vsup*trim_t1}
vt0 t0 0 {vsup*trim_t0}

* trim target, read by the control fragment
.param trim_target_ma=3
vtarget trim_target 0 {trim_target_ma}
rtarget trim_target 0 1meg

* probes of the corner's supply and the circuit's temperature
vcorner corner_vdd 0 {vdd}
rcorner corner_vdd 0 1meg
btemp temp_probe 0 v=temper
rtemp temp_probe 0 1meg
