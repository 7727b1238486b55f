* Clock, hold nodes, the sense amplifier and the offset and resolution measures, shared by the
* channel's resolve bench and the block's own. The including deck supplies VDD, VBN and vsense.

.param level=0.68 test=0 preset=-20m

* CLOCK
* 25 MHz with 1 ns edges, rising at 5 and 45 ns
vclk clock 0 pulse(0 {vdd} 5n 1n 1n 19n 40n)
rclk clock CLK 500

* HOLD NODES
* INP sits on HN and INN on HP, each a 3 pF hold node that follows its source through a bench
* switch. The switch opens at 35 ns and leaves the second decision to floating capacitors, as in
* the channel. HN's source steps at 10 ns, so the second decision has the other sign from the first.
* The first decision starts from the operating point. One more decision ahead of it moved the
* offset by at most one search step and the time by at most 12 ps (six mismatch samples at
* slow_cold and the three corners, extracted), and cost 55 ns of every run.
vhn hn_source 0 pwl(0 {level+test+preset} 10n {level+test+preset} 11n {level+test})
vhp hp_source 0 {level}
vgate gate 0 pwl(0 1 35n 1 35.5n 0)
shn hn_source INP gate 0 bench_switch
shp hp_source INN gate 0 bench_switch
chn INP 0 3p
chp INN 0 3p
.model bench_switch sw vt=0.5 vh=0.1 ron=10 roff=1e13

* DEVICE UNDER TEST
xdut VDDA 0 VBN INP INN CLK COMP sense_amp
cload COMP 0 5f

.control
set num_threads=1
save v(CLK) v(COMP) v(INP) v(INN) v(VDD) i(vsense)

* CROSSING LEVELS
* VCMH 0.7 V minus 20 mV and VCMH 0.8 V plus 140 mV, the ends of the range where HN crosses HP
let level_low = 0.68
let level_high = 0.94

* RESULTS
let late = 1000
let offset_low_mv = 0
let offset_high_mv = 0
let time_low_ns = late
let time_high_ns = late
let kickback_low_mv = 0
let kickback_high_mv = 0
let kickback_net_low_mv = 0
let kickback_net_high_mv = 0
let supply_low_ua = 0
let supply_high_ua = 0

* working values, made here so that they outlive each run's plot
let level_value = 0
let center = 0
let window = 0
let halvings = 0
let searching = 0
let bounded = 0
let low = 0
let high = 0
let turned_low = 0
let turned_high = 0
let step = 0
let offset = 0
let worst = 0
let kickback_mv = 0
let kickback_net_mv = 0
let supply_ua = 0
let margin = 0
let level_test = 0
let level_preset = 0
let case = 0

let index = 0
while index < 2
  if index = 0
    let level_value = level_low
  else
    let level_value = level_high
  end
  alterparam level = $&level_value

  * OFFSET SEARCH
  * Eleven halvings of 32 mV leave 16 uV. The high level's offset lay within 0.17 mV of the low
  * level's (50 mismatch samples at slow_cold and the three corners, extracted), so seven halvings
  * of 2 mV around it leave the same 16 uV. A search that never turned at one end of its window
  * runs again over the whole 32 mV, and one that still does leaves its offset unknown. Each step
  * reads the decision 14 ns after the clock rose, over five times the slowest 1 mV decision.
  alterparam preset = -20m
  let center = 0
  let window = 16m
  let halvings = 11
  if index = 1
    let center = offset
    let window = 1m
    let halvings = 7
  end
  let searching = 1
  while searching > 0
    let low = center - window
    let high = center + window
    let turned_low = 0
    let turned_high = 0
    let step = 0
    while step < halvings
      let middle = (low + high) / 2
      alterparam test = $&middle
      reset
      tran 50p 60n
      meas tran supply find v(VDD) at=1n
      meas tran decision find v(COMP) at=59n
      if decision > supply / 2
        let high = middle
        let turned_high = 1
      else
        let low = middle
        let turned_low = 1
      end
      destroy $curplot
      let step = step + 1
    end
    let searching = 0
    let bounded = turned_low & turned_high
    if (bounded = 0) & (window < 16m)
      let center = 0
      let window = 16m
      let halvings = 11
      let searching = 1
    end
  end
  let offset = (low + high) / 2

  * RESOLUTION
  * 1 mV above the offset after a low decision, then 1 mV below it after a high one. A crossing is
  * measured only when CLK rose and COMP starts in the other state and ends in the right one, so a
  * wrong or missing decision reads 1000 ns and no measure can fail.
  let worst = 0
  let kickback_mv = 0
  let kickback_net_mv = 0
  let supply_ua = 0
  let case = 0
  while case < 2
    if case = 0
      let margin = 1m
    else
      let margin = -1m
    end
    let level_test = offset + margin
    let level_preset = -20 * margin
    alterparam test = $&level_test
    alterparam preset = $&level_preset
    reset
    tran 50p 85n
    meas tran supply find v(VDD) at=1n
    let half = supply / 2
    meas tran clock_low find v(CLK) at=44n
    meas tran clock_high find v(CLK) at=55n
    meas tran before find v(COMP) at=45n
    meas tran after find v(COMP) at=84n
    let elapsed = late
    if (clock_low < half) & (clock_high > half)
      meas tran edge when v(CLK) = $&half rise=1 from=44n
      if (margin > 0) & (before < half) & (after > half)
        meas tran crossing when v(COMP) = $&half rise=1 from=45n
        let elapsed = (crossing - edge) * 1e9
      end
      if (margin < 0) & (before > half) & (after < half)
        meas tran crossing when v(COMP) = $&half fall=1 from=45n
        let elapsed = (crossing - edge) * 1e9
      end
    end
    if elapsed <= 0
      let elapsed = late
    end
    if elapsed > worst
      let worst = elapsed
    end

    * largest excursion of either hold node in the decision and the precharge after it, and what is left at the next edge
    foreach node INP INN
      meas tran node_before find v($node) at=44.5n
      meas tran node_high max v($node) from=45n to=84n
      meas tran node_low min v($node) from=45n to=84n
      meas tran node_after find v($node) at=84n
      let excursion = (node_high - node_before) * 1e3
      if (node_before - node_low) * 1e3 > excursion
        let excursion = (node_before - node_low) * 1e3
      end
      if excursion > kickback_mv
        let kickback_mv = excursion
      end
      let left = abs(node_after - node_before) * 1e3
      if left > kickback_net_mv
        let kickback_net_mv = left
      end
    end

    * one whole cycle, input stage included
    meas tran current avg i(vsense) from=45n to=85n
    let supply_ua = supply_ua + current * 0.5e6
    destroy $curplot
    let case = case + 1
  end
  if bounded = 0
    let worst = late
  end

  if index = 0
    let offset_low_mv = offset * 1e3
    let time_low_ns = worst
    let kickback_low_mv = kickback_mv
    let kickback_net_low_mv = kickback_net_mv
    let supply_low_ua = supply_ua
  else
    let offset_high_mv = offset * 1e3
    let time_high_ns = worst
    let kickback_high_mv = kickback_mv
    let kickback_net_high_mv = kickback_net_mv
    let supply_high_ua = supply_ua
  end
  let index = index + 1
end

* JUDGED FIGURES
* the slower of four decisions, and the offset of larger magnitude
let time_ns = time_low_ns
if time_high_ns > time_ns
  let time_ns = time_high_ns
end
let offset_mv = offset_low_mv
if abs(offset_high_mv) > abs(offset_low_mv)
  let offset_mv = offset_high_mv
end
print offset_low_mv offset_high_mv time_low_ns time_high_ns
print kickback_low_mv kickback_high_mv kickback_net_low_mv kickback_net_high_mv supply_low_ua supply_high_ua
print offset_mv time_ns
.endc
