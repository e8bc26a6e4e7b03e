* In-deck trim at 27 C and 1.2 V

* Keep the corner's temperature first, because option temp= rewrites $temp.
* Every code is set by alterparam and reset ahead of option temp=27, because
* reset restores the deck's .temp and undoes every alter.
set trim_ok = 1
set trim_corner_temp = none
set trim_temp = none
set trim_read_ma = none
if $?temp = 0
  echo "in-deck trim: the deck has no .temp"
  set trim_ok = 0
else
  set trim_corner_temp = "$temp"
end
set trim_code = 13
set trim_reads = 0

* read the vdd_lna current at code 13, at the picked code and after one step
repeat 3
  if $trim_ok = 0
    break
  end
  let trim_b4 = floor($trim_code / 16)
  let trim_b3 = floor($trim_code / 8) - 2 * floor($trim_code / 16)
  let trim_b2 = floor($trim_code / 4) - 2 * floor($trim_code / 8)
  let trim_b1 = floor($trim_code / 2) - 2 * floor($trim_code / 4)
  let trim_b0 = $trim_code - 2 * floor($trim_code / 2)
  alterparam trim_on = 1
  alterparam trim_t4 = $&trim_b4
  alterparam trim_t3 = $&trim_b3
  alterparam trim_t2 = $&trim_b2
  alterparam trim_t1 = $&trim_b1
  alterparam trim_t0 = $&trim_b0
  reset
  option temp=27
  op
  let trim_now = -i(vlna)
  let trim_target_a = v(trim_target) * 1e-3
  let trim_probe = v(temp_probe)
  let trim_now_ma = trim_now * 1e3
  set trim_read = "$&trim_now"
  set trim_read_ma = "$&trim_now_ma"
  set trim_temp = "$&trim_probe"
  echo "in-deck trim: $trim_read_ma mA at code $trim_code, $trim_temp C"

  * refuse a read away from 27 C or a part that draws nothing
  if abs(trim_probe - 27) > 0.01
    echo "in-deck trim: the read ran at $trim_temp C, not 27 C"
    set trim_ok = 0
    break
  end
  if trim_now < 1e-6
    echo "in-deck trim: no current to trim"
    set trim_ok = 0
    break
  end

  * pick from the read at code 13
  if $trim_reads = 0
    let trim_pick = floor(trim_target_a / trim_now * 46 - 33 + 0.5)
    set trim_code = "$&trim_pick"
    if trim_pick < 0 | trim_pick > 31
      echo "in-deck trim: code $trim_code is outside 0 to 31"
      set trim_ok = 0
      break
    end
    set trim_reads = 1
    continue
  end

  * step once toward the target when the read-back is more than half a step off
  if $trim_reads = 1
    set trim_reads = 2
    let trim_half = trim_now / (33 + $trim_code) / 2
    let trim_next = $trim_code
    if trim_now - trim_target_a > trim_half & $trim_code > 0
      let trim_next = $trim_code - 1
    end
    if trim_target_a - trim_now > trim_half & $trim_code < 31
      let trim_next = $trim_code + 1
    end
    if trim_next = $trim_code
      break
    end
    set trim_code = "$&trim_next"
    continue
  end
  break
end

* check the fused code within one step of the target
if $trim_ok = 1
  let trim_error = abs($trim_read / trim_target_a - 1)
  if trim_error > 1 / 46
    echo "in-deck trim: $trim_read_ma mA at code $trim_code is more than one step from its target"
    set trim_ok = 0
  end
end

* return to the corner's temperature and supply with the fused code
alterparam trim_on = 0
reset
op
let run_temp_c = v(temp_probe)
let run_vdd_v = v(vdd_lna)
let corner_vdd_v = v(corner_vdd)
echo "trim_code = $trim_code"
echo "trim_temp_c = $trim_temp"
echo "trim_i_lna_ma = $trim_read_ma"
echo "corner_temp_c = $trim_corner_temp"
print run_temp_c run_vdd_v corner_vdd_v
if $trim_ok = 1
  if abs(run_temp_c - $trim_corner_temp) > 0.01 | abs(run_vdd_v - corner_vdd_v) > 1e-6
    echo "in-deck trim: the run is not back at the corner's temperature and supply"
    set trim_ok = 0
  end
end
