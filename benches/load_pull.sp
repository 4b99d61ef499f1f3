Jeweltx load-pull, high range, code 15, antenna at VSWR 2:1 at four phases
.option num_threads=1
.include $ROOT/benches/stimulus.sp

.control
set filetype=binary
let settle_start = 3e-9
let omega = 2 * pi * 2.44e9

* Set the search
* It bisects the VSWR along the worst phase of the four at 2:1, between 1 and
* 2 where that phase breaks the limit, otherwise between 2 and the top.
set limit = 1.65
set top = 4
set worst = 0
set worst_peak = 0
set low = 1
set high = 2
set low_peak = 0
set others_peak = 0

* Save what the figures need
save v(ant) v(load)
.include $ROOT/benches/peak_nodes.sp

* Define the device peaks on a run of two steps
* ngspice evaluates every function over the current vectors as it defines it.
* Over 60,000 time points the definitions alone took 4 GB.
tran 1p 2p
.include $ROOT/benches/peaks.sp

* Run the matched antenna, the four phases at 2:1, the search and the check
* Runs 5 to 10 are the six bisection steps, and runs 11 to 13 the other three
* phases at the VSWR that the search found.
foreach run 0 1 2 3 4 5 6 7 8 9 10 11 12 13

  * Choose the VSWR and the phase of the reflection
  * Keep them in the constant plot, where the run that follows can read them.
  setplot const
  let index = $run
  let vswr = 2
  let angle = 90 * (index - 1)
  set label = phase{$&angle}
  if index eq 0
    let vswr = 1
    let angle = 0
    set label = matched
  end
  if index ge 5
    let vswr = ($low + $high) / 2
    let angle = $worst
    let step = index - 4
    set label = search{$&step}
  end
  if index ge 11
    let vswr = $low
    let check = index - 10
    let angle = $worst + 90 * check
    let angle = angle - 360 * (angle ge 360)
    set label = check{$&check}
  end

  * Realise the load at 2.44 GHz
  * A positive reactance is a series inductor, a negative one a shunt capacitor
  * across the resistor, so that each element of the antenna model is plain.
  let reflection = (vswr - 1) / (vswr + 1)
  let denominator = 1 + reflection^2 - 2 * reflection * cos(angle * pi / 180)
  let series_r = 50 * (1 - reflection^2) / denominator
  let series_x = 100 * reflection * sin(angle * pi / 180) / denominator
  let series_x = series_x * (abs(series_x) gt 1e-6)
  let r = series_r
  let l = 0
  let c = 0
  if series_x gt 0
    let l = series_x / omega
  end
  if series_x lt 0
    let r = (series_r^2 + series_x^2) / series_r
    let c = -series_x / ((series_r^2 + series_x^2) * omega)
  end
  alterparam antenna_r = $&r
  alterparam antenna_l = $&l
  alterparam antenna_c = $&c
  reset

  * Give the save list again, because a reset drops it
  save v(ant) v(load)
.include $ROOT/benches/peak_nodes.sp
  tran 1p 10n 0 1p

  * Scale the load's voltage to the 50 Ohm wave of the same power
  * harmonics.py then reads the power delivered into the load's resistance.
  let load_wave = v(load) * sqrt(50 / r)
  if index le 4
    write {$label}.raw load_wave
  end

  * Read every device peak once the tank has settled
  let settled = time ge settle_start
  let cascode_peak_v = cascode_peak(v(xdut.xstage.cascode_gate3), v(xdut.xstage.unit_p7), v(xdut.xstage.unit_n7), settled)
  let cascode_vds_max_v = halves(v(xdut.drainp) - v(xdut.xstage.unit_p7), v(xdut.drainn) - v(xdut.xstage.unit_n7), settled)
  let lo_peak_v = lo_peak(v(xdut.gatep7), v(xdut.gaten7), v(xdut.xstage.unit_p7), v(xdut.xstage.unit_n7), settled)
  let switch_gate_max_v = switch_gate_peak(settled)
  let switch_vds_max_v = switch_vds_peak(settled)
  let drain_crest_v = drain_crest(settled)
  let device_peak_v = max(max(cascode_peak_v, lo_peak_v), max(switch_gate_max_v, switch_vds_max_v))
  let load_l_nh = l * 1e9
  let load_c_pf = c * 1e12
  echo "{$label}_vswr = $&vswr"
  echo "{$label}_phase_deg = $&angle"
  echo "{$label}_load_r_ohm = $&r"
  echo "{$label}_load_l_nh = $&load_l_nh"
  echo "{$label}_load_c_pf = $&load_c_pf"
  echo "{$label}_drain_crest_v = $&drain_crest_v"
  echo "{$label}_cascode_peak_v = $&cascode_peak_v"
  echo "{$label}_cascode_vds_max_v = $&cascode_vds_max_v"
  echo "{$label}_lo_peak_v = $&lo_peak_v"
  echo "{$label}_switch_gate_max_v = $&switch_gate_max_v"
  echo "{$label}_switch_vds_max_v = $&switch_vds_max_v"
  echo "{$label}_device_peak_v = $&device_peak_v"

  * Keep the worst phase at 2:1 and set the bracket from it
  if index eq 0
    set low_peak = "$&device_peak_v"
  end
  if index ge 1
    if index le 4
      if device_peak_v gt $worst_peak
        set worst = "$&angle"
        set worst_peak = "$&device_peak_v"
      end
    end
  end
  if index eq 4
    if $worst_peak le $limit
      set low = 2
      set high = $top
      set low_peak = $worst_peak
    end
  end

  * Halve the bracket
  if index ge 5
    if index le 10
      if device_peak_v le $limit
        set low = "$&vswr"
        set low_peak = "$&device_peak_v"
      else
        set high = "$&vswr"
      end
    end
  end

  * Keep the worst of the other phases
  if index ge 11
    if device_peak_v gt $others_peak
      set others_peak = "$&device_peak_v"
    end
  end
end

* Print the largest VSWR at which every device holds the limit
echo "vswr_worst_phase_deg = $worst"
echo "vswr_limit = $low"
echo "vswr_limit_peak_v = $low_peak"
echo "vswr_others_peak_v = $others_peak"
echo "vswr_search_top = $top"
.endc
.end
