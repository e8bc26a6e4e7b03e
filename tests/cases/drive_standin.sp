Stand-in for the model decks' drive print and alive guard

.include ../../bench/drive.spice
.include ../../bench/drive_probes.spice

* supplies loaded at the typical block currents
vlna vdd_lna 0 1.2
rlna vdd_lna 0 396
vmix vdd_mix 0 1.2
rmix vdd_mix 0 480
vbias vdd_bias 0 1.2
rbias vdd_bias 0 4k

.control
set trim_ok = 1
op
.include ../../bench/model_control.spice
.endc
.end
