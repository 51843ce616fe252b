shim-bias enable bench
* ----------------------------------------------------------------------------
* enable.sp    Shutdown leakage and restart after enable
* ----------------------------------------------------------------------------

.include spice/shim_bias.spice
.include benches/load.spice

* Trapezoidal integration rings on the floating output nodes after shutdown
* and shows tens of nA that are not there, so Gear is used.
.option method=gear

* ============================================================================
* Supply, enable and trim
* ============================================================================

vsup   vramp   0     pwl(0 0 5u {vdd})
rsup   vramp   vdd   1
ven    venable 0     pwl(0 0 5u {vdd} 40u {vdd} 40.001u 0 70u 0 70.001u {vdd})
ren    venable en    1k
rtrim4 vramp   trim4 1k
rtrim3 trim3   0     1k
rtrim2 trim2   0     1k
rtrim1 trim1   0     1k
rtrim0 trim0   0     1k

* ============================================================================
* Reference and loads
* ============================================================================

xdut vdd 0 en trim4 trim3 trim2 trim1 trim0 out1 out2 out3 out4 shim_bias

vm1 out1 load1 0
vm2 out2 load2 0
vm3 out3 load3 0
vm4 out4 load4 0
xload1 load1 0 shim_load
xload2 load2 0 shim_load
xload3 load3 0 shim_load
xload4 load4 0 shim_load

.control
save i(vm1) i(vm2) i(vm3) i(vm4)
tran 20n 110u 0 20n

* ============================================================================
* Running checks
* ============================================================================

* The core is judged running when every output sits between 5 uA and 15 uA
* over the last 2 us and moves less than 0.2% over the last 5 us. It is
* checked before the enable falls at 40 us and at the end of the run, 40 us
* after the enable rises at 70 us. Each measure starts from a sentinel so
* that a failed meas cannot pass.
let final       = vector(4)
let running_on  = 1
let running_end = 1
let index       = 0
foreach meter vm1 vm2 vm3 vm4
  let late = -1
  let high = 1
  let low  = -1
  meas tran late avg i($meter) from=38u to=40u
  meas tran high max i($meter) from=35u to=40u
  meas tran low  min i($meter) from=35u to=40u
  let running_on = running_on * (late ge 5e-6) * (late le 15e-6) * ((high - low) lt 0.002*late)

  let late = -1
  let high = 1
  let low  = -1
  meas tran late avg i($meter) from=108u to=110u
  meas tran high max i($meter) from=105u to=110u
  meas tran low  min i($meter) from=105u to=110u
  let final[index] = late
  let running_end = running_end * (late ge 5e-6) * (late le 15e-6) * ((high - low) lt 0.002*late)
  let index = index + 1
end

* ============================================================================
* Shutdown current
* ============================================================================

* Taken from 10 us after the falling edge, once the turn-off tail of the
* 100 pF mirror gate has passed, up to the rising edge.
let leakage = 0
foreach meter vm1 vm2 vm3 vm4
  let high = 1
  let low  = -1
  meas tran high max i($meter) from=50u to=70u
  meas tran low  min i($meter) from=50u to=70u
  let leakage = max(leakage, max(abs(high), abs(low)))
end
let off = leakage*1e6

* ============================================================================
* Restart time
* ============================================================================

* Each output is timed at the first sample above 90% of its final value
* that follows its last sample below it after the rising edge.
let reached = 70u
let index   = 0
foreach meter vm1 vm2 vm3 vm4
  let above    = i($meter) ge 0.9*final[index]
  let below    = max(vecmax(time*(1 - above)), 70u)
  let crossing = vecmin(time + 1*(1 - above) + 1*(time le below))
  let reached  = max(reached, crossing)
  let index    = index + 1
end
let restart = (reached - 70u)*1e6

* ============================================================================
* Figures
* ============================================================================

if running_on
  echo off_ua = $&off
else
  echo reference not running before shutdown: an output is outside 5 uA to 15 uA or still moving at 40 us
  echo off_ua = 1e6
end

if running_on * running_end
  echo restart_us = $&restart
else
  echo reference not running after restart: an output is outside 5 uA to 15 uA or still moving at 110 us
  echo restart_us = 40
end
.endc

.end
