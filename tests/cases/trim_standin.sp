Stand-in part for the in-deck trim: a known code curve on vdd_lna

.temp -40
.param vdd=1.08
.param part_scale=1

.include ../../bench/trim_pins.spice

* code read from the pins
bcode code 0 v=16*u(v(t4)-v(vdd_lna)/2)+8*u(v(t3)-v(vdd_lna)/2)+4*u(v(t2)-v(vdd_lna)/2)+2*u(v(t1)-v(vdd_lna)/2)+u(v(t0)-v(vdd_lna)/2)
rcode code 0 1meg

* LNA supply: a code curve bowed about 2 % at the ends, 0.2 %/K and 20 %/V
vlna vdd_lna 0 {vsup}
blna vdd_lna 0 i={part_scale}*3e-3/46*(33+v(code)+0.006*(13-v(code))*abs(13-v(code)))*(1+2e-3*(temper-27))*(1+0.2*(v(vdd_lna)-1.2))

.control
.include ../../bench/trim_control.spice
let standin_code = v(code)
let standin_ma = -1e3 * i(vlna)
print standin_code standin_ma
echo "trim_ok = $trim_ok"
.endc
.end
