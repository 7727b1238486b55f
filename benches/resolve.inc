* Clock, capacitive sources, the sense amplifier and the offset and resolution measures, shared by
* the channel's resolve bench and the block's own. The including deck supplies VDD, VBN and vsense.

* CLOCK
* 25 MHz with 1 ns edges, rising at 20, 60 and 100 ns
vclk clock 0 pulse(0 {vdd} 20n 1n 1n 19n 40n)
rclk clock CLK 500

* INPUTS
* INP is the ramp node and INN the hold node. Both follow their sources through a bench switch,
* which opens at 90 ns and leaves the third decision to floating capacitors, as in the channel.
* The source steps at 65 ns, so the second decision has the other sign.
vramp ramp 0 pwl(0 {level+test+preset} 65n {level+test+preset} 66n {level+test})
vhold hold 0 {level}
vgate gate 0 pwl(0 1 90n 1 90.5n 0)
sramp ramp INP gate 0 bench_switch
shold hold INN gate 0 bench_switch
cramp INP 0 11p
chold INN 0 1p
.model bench_switch sw vt=0.5 vh=0.1 ron=10 roff=1e13

* DEVICE UNDER TEST
xdut VDDA 0 VBN INP INN CLK COMP sense_amp
cload COMP 0 5f

.control
set num_threads=1
save v(CLK) v(COMP) v(INN) v(VDD) i(vsense)

* OFFSET SEARCH
* Eleven halvings of 32 mV leave 16 uV. Each step reads the decision just before the next rising edge.
let low = -16m
let high = 16m
let step = 0
while step < 11
  let middle = (low + high) / 2
  alterparam test = $&middle
  reset
  tran 50p 140n
  meas tran supply find v(VDD) at=1n
  meas tran decision find v(COMP) at=139n
  if decision > supply / 2
    let high = middle
  else
    let low = middle
  end
  destroy $curplot
  let step = step + 1
end
let offset = (low + high) / 2
let offset_mv = offset * 1e3

* RESOLUTION
* 1 mV above the offset after a low decision, then 1 mV below it after a high one. A crossing is
* measured only when CLK rose and COMP starts in the other state and ends in the right one, so a
* wrong or missing decision reads 1000 ns and no measure can fail.
let late = 1000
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
  tran 50p 140n
  meas tran supply find v(VDD) at=1n
  let half = supply / 2
  meas tran clock_low find v(CLK) at=99n
  meas tran clock_high find v(CLK) at=110n
  meas tran before find v(COMP) at=100n
  meas tran after find v(COMP) at=139n
  let elapsed = late
  if (clock_low < half) & (clock_high > half)
    meas tran edge when v(CLK) = $&half rise=1 from=99n
    if (margin > 0) & (before < half) & (after > half)
      meas tran crossing when v(COMP) = $&half rise=1 from=100n
      let elapsed = (crossing - edge) * 1e9
    end
    if (margin < 0) & (before > half) & (after < half)
      meas tran crossing when v(COMP) = $&half fall=1 from=100n
      let elapsed = (crossing - edge) * 1e9
    end
  end
  if elapsed <= 0
    let elapsed = late
  end
  if elapsed > worst
    let worst = elapsed
  end

  * largest excursion of the hold node in the decision and the precharge after it, and what is left at the next edge
  meas tran hold_before find v(INN) at=99.5n
  meas tran hold_high max v(INN) from=100n to=139n
  meas tran hold_low min v(INN) from=100n to=139n
  meas tran hold_after find v(INN) at=139n
  let excursion = (hold_high - hold_before) * 1e3
  if (hold_before - hold_low) * 1e3 > excursion
    let excursion = (hold_before - hold_low) * 1e3
  end
  if excursion > kickback_mv
    let kickback_mv = excursion
  end
  let left = abs(hold_after - hold_before) * 1e3
  if left > kickback_net_mv
    let kickback_net_mv = left
  end

  * one whole cycle, input stage included
  meas tran current avg i(vsense) from=100n to=140n
  let supply_ua = supply_ua + current * 0.5e6
  destroy $curplot
  let case = case + 1
end
let time_ns = worst
print offset_mv time_ns kickback_mv kickback_net_mv supply_ua
.endc
