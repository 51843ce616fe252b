shim-bias startup bench
* ----------------------------------------------------------------------------
* startup.sp    Start-up time and start-up block current
* ----------------------------------------------------------------------------

.include spice/shim_bias.spice
.include benches/load.spice

.option method=gear

* ============================================================================
* Supply, enable and trim
* ============================================================================

vsup   vramp 0     pwl(0 0 5u {vdd})
rsup   vramp vdd   1
ren    vramp en    1k
rtrim4 vramp trim4 1k
rtrim3 trim3 0     1k
rtrim2 trim2 0     1k
rtrim1 trim1 0     1k
rtrim0 trim0 0     1k

* ============================================================================
* Reference with the start-up block on its own ammeters
* ============================================================================

vmsup vdd   vddsu 0
vmsun vsssu 0     0
xdut vdd 0 vddsu vsssu en trim4 trim3 trim2 trim1 trim0 out1 out2 out3 out4
+ shim_bias_split

vm1 out1 load1 0
vm2 out2 load2 0
vm3 out3 load3 0
vm4 out4 load4 0
xload1 load1 0 shim_load
xload2 load2 0 shim_load
xload3 load3 0 shim_load
xload4 load4 0 shim_load

.control
save i(vm1) i(vm2) i(vm3) i(vm4) i(vmsup) i(vmsun)
tran 20n 40u 0 20n

* ============================================================================
* Running check
* ============================================================================

* The core is judged running when every output sits between 5 uA and 15 uA
* over the last 2 us and moves less than 0.2% over the last 5 us. Each
* measure starts from a sentinel so that a failed meas cannot pass.
let final   = vector(4)
let running = 1
let index   = 0
foreach meter vm1 vm2 vm3 vm4
  let late = -1
  let high = 1
  let low  = -1
  meas tran late avg i($meter) from=38u to=40u
  meas tran high max i($meter) from=35u to=40u
  meas tran low  min i($meter) from=35u to=40u
  let final[index] = late
  let running = running * (late ge 5e-6) * (late le 15e-6) * ((high - low) lt 0.002*late)
  let index = index + 1
end

* ============================================================================
* Start-up time
* ============================================================================

* Each output is timed at the first sample above 90% of its final value
* that follows its last sample below it, so a dip after the first rise
* still counts. An output can pass 90% before the ramp ends, which counts
* as zero.
let reached = 0
let index   = 0
foreach meter vm1 vm2 vm3 vm4
  let above    = i($meter) ge 0.9*final[index]
  let below    = vecmax(time*(1 - above))
  let crossing = vecmin(time + 1*(1 - above) + 1*(time le below))
  let reached  = max(reached, crossing)
  let index    = index + 1
end
let t90 = max(reached - 5u, 0)*1e6

* ============================================================================
* Start-up block current
* ============================================================================

let supply = -1
let ground = -1
meas tran supply avg i(vmsup) from=38u to=40u
meas tran ground avg i(vmsun) from=38u to=40u
let startup_current = max(abs(supply), abs(ground))*1e6

* ============================================================================
* Figures
* ============================================================================

if running
  echo t90_us = $&t90
  echo su_current_ua = $&startup_current
else
  echo reference not running: an output is outside 5 uA to 15 uA or still moving at 40 us
  echo t90_us = 40
  echo su_current_ua = 1e6
end
.endc

.end
