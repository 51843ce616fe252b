shim-bias enable bench
* ----------------------------------------------------------------------------
* enable.sp    Shutdown leakage and restart after enable
* ----------------------------------------------------------------------------

.include spice/shim_bias.spice
.include benches/load.spice
.include benches/trim_bus.spice

* Trapezoidal integration rings on the floating output nodes after shutdown
* and shows tens of nA that are not there, so Gear is used.
.option method=gear klu

* ============================================================================
* Supply and enable
* ============================================================================

* Enable follows the supply ramp, falls at 40 us and rises again at 70 us,
* with 1 ns edges.
vsup vramp   0   pwl(0 0 5u {vdd})
rsup vramp   vdd 1
ven  venable 0   pwl(0 0 5u {vdd} 40u {vdd} 40.001u 0 70u 0 70.001u {vdd})
ren  venable en  1k

* ============================================================================
* Reference and loads
* ============================================================================

xdut vdd 0 en trim4 trim3 trim2 trim1 trim0 out1 out2 out3 out4 irc1 irc2
+ isnk1 isnk2 isnk3 isnk4 shim_bias
.include benches/outputs.spice
.include benches/regulated.spice
.include benches/sinks.spice

.control
set meters = ( vm1 vm2 vm3 vm4 vmr1 vmr2 vms1 vms2 vms3 vms4 )
save i(vm1) i(vm2) i(vm3) i(vm4) i(vmr1) i(vmr2) i(vms1) i(vms2) i(vms3) i(vms4)
tran 20n 110u 0 20n

* ============================================================================
* Running before shutdown and after restart
* ============================================================================

let ending = 40u
.include benches/settled.inc
let running_before = running

* The supply ramp starts the reference as the start-up bench does, so the
* same run gives the start-up peak, taken from the start of the ramp.
let edge = 0
.include benches/overshoot.inc
let startup_peak = peak

let ending = 110u
.include benches/settled.inc

* ============================================================================
* Shutdown current
* ============================================================================

* Taken from 10 us after the falling edge, once the turn-off tail of the
* 100 pF mirror gate has passed, up to the rising edge.
let leakage = 0
foreach meter $meters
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

let edge = 70u
.include benches/rise.inc
.include benches/overshoot.inc

* ============================================================================
* Figures
* ============================================================================

if running_before
  echo off_ua = $&off
  echo startup_peak_ratio = $&startup_peak
else
  echo reference not running before shutdown: an output is outside 1 uA to 50 uA or still moving at 40 us
  echo off_ua = 1e6
  echo startup_peak_ratio = 100
end

if running_before * running
  echo restart_us = $&t90
  echo peak_ratio = $&peak
else
  echo reference not running after restart: an output is outside 1 uA to 50 uA or still moving at 110 us
  echo restart_us = 40
  echo peak_ratio = 100
end
.endc

.end
