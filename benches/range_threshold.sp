scarlet_cone range thresholds, range_sense supply current and sense replicas
.param vdd=1.8
.options method=gear
.include cells/scarlet_cone.spice
.save v(dark) v(above) v(sink_on) v(xdut.xsense.above_b) v(pd) v(sense) i(vsense_supply) i(vreplica)

* DEVICE UNDER TEST
* The front end of frontend.spice, with the top level's core in place of
* scarlet_cone, so that range_sense's supply and the replicas' current each
* pass a 0 V source.
xdut vdd 0 pd pd range out above sink_on vdd_sense sense sense_rep scarlet_cone_core
vsense_supply vdd vdd_sense 0
vreplica sense sense_rep 0
xabove_in above 0 0 vdd vdd above_logic sky130_fd_sc_hd__buf_1
xsink_on_in sink_on 0 0 vdd vdd sink_on_logic sky130_fd_sc_hd__buf_1
cwire_above above 0 20f
cwire_sink_on sink_on 0 20f
cpd pd 0 10p
bdark pd 0 i = 20p * pow(2, (temper - 70) / 10)
xload0 out 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xload1 out 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* SUPPLY AND RANGE
vsupply vdd_in 0 {vdd}
rsupply vdd_in vdd 1
vrange range_in 0 0
rrange range_in range 1k

* PHOTOCURRENT
* The staircases and steps below replace its waveform, the DC sweeps its value.
iphoto pd 0 dc 10n pwl(0 10n 1 10n)

* DARK CURRENT, the photodiode's of frontend.spice as a voltage
bdark_copy dark 0 v = 20p * pow(2, (temper - 70) / 10)
rdark_copy dark 0 1meg

.control
let vhigh = @vsupply[dc]
let vmid = vhigh / 2
set vmid = $&vmid

* range_sense draws from VDD through its own source, the sense diode included
set sense_idd = "abs(i(vsense_supply))"

* THRESHOLD SEARCH
* A DC sweep restarts from scratch wherever Newton fails, and inside the
* hysteresis band such a restart can land in either state of ABOVE. The
* search is therefore a transient staircase, which keeps the state. A coarse
* pass in 2% steps of 100 us brackets the flip, and a fine pass in 0.1% steps
* of 200 us, starting 20% away where ABOVE has only one state, resolves it.
* Range L starts at 30 nA with the light rising, range H at 35 nA falling.
* Vectors made between analyses live in the constants plot, and figures are
* carried out of each analysis's plot as variables.
foreach range 0 1
  if $range eq 0
    alter vrange dc = 0
    let origin = 30n
    let ratio = 1.02
    let coarse_steps = 56
    let direction = 1
  else
    alter vrange dc = $&vhigh
    let origin = 35n
    let ratio = 1 / 1.02
    let coarse_steps = 60
    let direction = -1
  end

  * COARSE STAIRCASE
  let hold = 100u
  let level = origin
  let t = 50u
  set wave = ( 0 $&level )
  let n = 0
  while n lt coarse_steps
    set wave = ( $wave $&t $&level )
    let t = t + 1u
    let level = level * ratio
    set wave = ( $wave $&t $&level )
    let t = t + hold - 1u
    let n = n + 1
  end
  alter @iphoto[pwl] = [ $wave ]
  tran 2u $&t
  if $range eq 0
    meas tran t_coarse when v(above)=$vmid rise=1
  else
    meas tran t_coarse when v(above)=$vmid fall=1
  end
  set t_coarse = $&t_coarse
  destroy

  * FINE STAIRCASE, from the near end of the bracket past its far end
  let step_coarse = floor(($t_coarse - 50u) / hold) + 1
  let bracket_near = origin * ratio ^ (step_coarse - 2)
  let bracket_far = origin * ratio ^ step_coarse
  let hold = 200u
  let fine = 1 + direction * 0.001
  let start = bracket_near * (1 - direction * 0.2)
  let first = bracket_near * (1 - direction * 0.01)
  let fine_steps = floor(ln(bracket_far / first) / ln(fine)) + 10
  let level = first
  let t = 150u
  set wave = ( 0 $&start 20u $&start 70u $&first )
  let n = 0
  while n lt fine_steps
    set wave = ( $wave $&t $&level )
    let t = t + 1u
    let level = level * fine
    set wave = ( $wave $&t $&level )
    let t = t + hold - 1u
    let n = n + 1
  end
  alter @iphoto[pwl] = [ $wave ]
  tran 2u $&t
  if $range eq 0
    meas tran t_fine when v(above)=$vmid rise=1
  else
    meas tran t_fine when v(above)=$vmid fall=1
  end

  * the level that ABOVE answered, its number of changes, and the static
  * supply current at the end of every hold, but for the 20 us about the flip,
  * where the output inverter conducts while it switches
  let step_fine = floor((t_fine - 150u) / const.hold) + 1
  let flip_na = 1e9 * const.first * const.fine ^ step_fine
  let high = v(above) gt $vmid
  let points = length(high)
  let changes = floor(mean(abs(high[1,$&points - 1] - high[0,$&points - 2])) * (points - 1) + 0.5)
  let phase = time - 150u - const.hold * floor((time - 150u) / const.hold)
  let settled = (time gt 150u) and (phase gt const.hold - 10u) and (abs(time - t_fine) gt 20u)
  let idd_ua = 1e6 * vecmax(settled * ($sense_idd))
  let sink_on_max = vecmax(v(sink_on))
  if sink_on_max gt $vmid
    echo "threshold $range: pd_sink latch set, no figure"
  else
    if changes eq 1
      if $range eq 0
        echo "i_up_na = $&flip_na"
        set flip_0 = $&flip_na
      else
        echo "i_down_na = $&flip_na"
        set flip_1 = $&flip_na
      end
    else
      echo "threshold $range: ABOVE changed $&changes times, no figure"
    end
    echo "sense_idd_ua = $&idd_ua"
  end
  destroy
end
* RESPONSE TO 20% OVERDRIVE
* The light steps from 20% on one side of the threshold just found to 20% on
* the other, at 20 us. Both ends lie outside the hysteresis band.
foreach range 0 1
  set found = 0
  if $range eq 0
    if $?flip_0
      set found = 1
    end
  else
    if $?flip_1
      set found = 1
    end
  end
  if $found eq 1
    if $range eq 0
      alter vrange dc = 0
      let before = 0.8n * $flip_0
      let after = 1.2n * $flip_0
      set name = up
    else
      alter vrange dc = $&vhigh
      let before = 1.2n * $flip_1
      let after = 0.8n * $flip_1
      set name = down
    end
    alter @iphoto[pwl] = [ 0 $&before 20u $&before 20.1u $&after ]
    tran 0.5u 320u
    if $range eq 0
      meas tran t_answer when v(above)=$vmid rise=1
    else
      meas tran t_answer when v(above)=$vmid fall=1
    end
    let delay_us = 1e6 * (t_answer - 20u)
    let high = v(above) gt $vmid
    let points = length(high)
    let changes = floor(mean(abs(high[1,$&points - 1] - high[0,$&points - 2])) * (points - 1) + 0.5)
    echo "delay_{$name}_us = $&delay_us"
    echo "above_changes = $&changes"
    destroy
  else
    echo "no threshold $range, so no step"
  end
end

* REPLICAS OVER EACH RANGE
* V_DS of the selected replica at the top of its range, and its share of the
* current that the selected feedback pair carries, against the share at the
* bottom of the range. The replica current is read in the 0 V source on its way
* from range_sense's SENSE, and the pair carries the photocurrent and the dark current, so no device of
* feedback is probed and the bench runs on its layout too. Range L runs 1 to 100 nA, range H 10 nA to 1 uA.
* Where the sweep crosses a threshold, a DC point can come to rest at the
* Schmitt's unstable balance, with its output between the rails and the
* output inverter conducting. No circuit can stay there, so such points are
* left out of the supply current and counted.
set replica = "abs(i(vreplica))"
foreach range 0 1
  if $range eq 0
    alter vrange dc = 0
    dc iphoto 1n 100n 1n
    let photo = 1n * (vector(100) + 1) + v(dark)
    let share = $replica / photo
    set name = l
  else
    alter vrange dc = $&vhigh
    dc iphoto 10n 1u 10n
    let photo = 10n * (vector(100) + 1) + v(dark)
    let share = $replica / photo
    set name = h
  end
  let points = length(share)
  let vds = v(sense)[$&points - 1] - v(pd)[$&points - 1]
  let share_bottom = share[0]
  let share_change_pct = 100 * vecmax(abs(share / share_bottom - 1))
  let schmitt = v(xdut.xsense.above_b)
  let settled = (schmitt lt 0.1 * $vmid) or (schmitt gt 1.9 * $vmid)
  let unsettled = points - floor(mean(settled) * points + 0.5)
  let idd_ua = 1e6 * vecmax(settled * ($sense_idd))
  let sink_on_max = vecmax(v(sink_on))
  if unsettled gt 0
    echo "range $name sweep: $&unsettled points left out of the supply current"
  end
  if sink_on_max gt $vmid
    echo "range $name sweep: pd_sink latch set, no figure"
  else
    echo "vds_{$name}_v = $&vds"
    echo "share_{$name} = $&share_bottom"
    echo "share_change_{$name}_pct = $&share_change_pct"
    echo "sense_idd_ua = $&idd_ua"
  end
  destroy
end
.endc
.end
