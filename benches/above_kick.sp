scarlet_cone OUT disturbed by the edges of ABOVE
.param vdd=1.8
.options method=gear
.include cells/scarlet_cone.spice
.include benches/frontend.spice
.include benches/reference.spice
.save v(out) v(above) v(xdut.xcore.xbias.source_k) v(ref_strip)

* SUPPLY AND RANGE
vsupply vdd_in 0 {vdd}
rsupply vdd_in vdd 1
vrange range_in 0 0
rrange range_in range 1k

* PHOTOCURRENT
* The ramps and steps below replace its waveform.
iphoto pd 0 dc 35n pwl(0 35n 1 35n)

.control
let vhigh = @vsupply[dc]
let vmid = vhigh / 2
set vmid = $&vmid

foreach range 0 1
  if $range eq 0
    alter vrange dc = 0
    let start = 35n
    let stop = 75n
    set first = rise
    set second = fall
    set name = l
  else
    alter vrange dc = $&vhigh
    let start = 30n
    let stop = 12n
    set first = fall
    set second = rise
    set name = h
  end

  * THRESHOLD
  * ABOVE lags a ramp of the light by a share of the light that grows in
  * proportion to the ramp's rate, about 3% on the 2 ms ramp. The threshold is
  * therefore extrapolated from a ramp over 1 ms and one over 2 ms, as twice
  * the slow figure less the fast one.
  foreach span 1m 2m
    let n = 0
    set wave = ( 0 $&start 20u $&start )
    while n lt 100
      let n = n + 1
      let t = 20u + $span * n / 100
      let level = start * (stop / start) ^ (n / 100)
      set wave = ( $wave $&t $&level )
    end
    alter @iphoto[pwl] = [ $wave ]
    let tstop = $span + 40u
    tran 1u $&tstop
    meas tran t_flip when v(above)=$vmid $first=1
    let flip = const.start * (const.stop / const.start) ^ ((t_flip - 20u) / $span)
    set flip_$span = $&flip
    destroy
  end
  let threshold = 2 * $flip_2m - $flip_1m
  let threshold_na = 1e9 * threshold
  echo "threshold_{$name}_na = $&threshold_na"

  * STEPS
  * From 20% short of the threshold to 20% past it at 20 us, and back at
  * 420 us. Both levels lie outside the hysteresis band.
  if $range eq 0
    let outside = 0.8 * threshold
    let past = 1.2 * threshold
  else
    let outside = 1.2 * threshold
    let past = 0.8 * threshold
  end
  alter @iphoto[pwl] = [ 0 $&outside 20u $&outside 20.1u $&past 420u $&past 420.1u $&outside ]
  tran 0.1u 820u
  meas tran t_first when v(above)=$vmid $first=1 td=20u
  meas tran t_second when v(above)=$vmid $second=1 td=420u

  * KICK
  * OUT's course carries on the light step's own settling. It is the
  * exponential through OUT at 20, 15 and 10 us before the edge, extended over
  * the 20 us centred on the edge, or OUT's value 10 us before the edge where
  * those three do not decay. The kick is OUT's largest distance from it there.
  foreach order 0 1
    if $order eq 0
      let edge = t_first
      let delay_us = 1e6 * (edge - 20u)
      set edge_name = $first
    else
      let edge = t_second
      let delay_us = 1e6 * (edge - 420u)
      set edge_name = $second
    end
    let fit_start = edge - 20u
    let fit_middle = edge - 15u
    let window_start = edge - 10u
    let window_end = edge + 10u
    meas tran out_start find v(out) at=$&fit_start
    meas tran out_middle find v(out) at=$&fit_middle
    meas tran out_end find v(out) at=$&window_start
    let early_change = out_middle - out_start
    let late_change = out_end - out_middle
    let inside = (time ge window_start) and (time le window_end)
    let course = out_end
    if early_change * late_change gt 0
      if abs(late_change) lt 0.9 * abs(early_change)
        let ratio = late_change / early_change
        let course = out_end + late_change * ratio / (1 - ratio) * (1 - ratio ^ (inside * (time - window_start) / 5u))
      end
    end
    let kick = 1000 * vecmax(inside * abs(v(out) - course))
    set kick_$order = $&kick
    echo "delay_{$name}_{$edge_name}_us = $&delay_us"
  end

  * half the lowest expected reference (0.81 uA at slow_cold) marks a dead bias
  let iref_sense = v(xdut.xcore.xbias.source_k) / (4 * v(ref_strip) / 1u)
  let iref_ua = 1e6 * abs(iref_sense[length(time) - 1])
  echo "iref_ua = $&iref_ua"
  if iref_ua gt 0.4
    echo "kick_{$name}_{$first}_mv = $kick_0"
    echo "kick_mv = $kick_0"
    echo "kick_{$name}_{$second}_mv = $kick_1"
    echo "kick_mv = $kick_1"
  else
    echo "range $name: dead reference, no kick figure"
  end
  destroy
end
.endc
.end
