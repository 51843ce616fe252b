shim-bias line bench
* ----------------------------------------------------------------------------
* line.sp    Output current against supply voltage
* ----------------------------------------------------------------------------

.include spice/shim_bias.spice
.include benches/load.spice

.option method=gear

* ============================================================================
* Supply staircase, enable and trim
* ============================================================================

* The bench sets its own supply, whatever the corner's vdd. It ramps to
* 1.62 V, holds until the reference has settled at 40 us and then steps up
* to 1.98 V in four steps of 5 us each. Enable and TRIM4 follow the supply.
vsup   vramp 0     pwl(0      0
+                      5u     1.62
+                      40u    1.62
+                      40.5u  1.71
+                      45u    1.71
+                      45.5u  1.80
+                      50u    1.80
+                      50.5u  1.89
+                      55u    1.89
+                      55.5u  1.98
+                      60u    1.98)
rsup   vramp vdd   1
ren    vramp en    1k
rtrim4 vramp trim4 1k
rtrim3 trim3 0     1k
rtrim2 trim2 0     1k
rtrim1 trim1 0     1k
rtrim0 trim0 0     1k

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
tran 20n 60u 0 20n

* ============================================================================
* Running check at 1.62 V
* ============================================================================

* The core is judged running when every output sits between 5 uA and 15 uA
* over the last 2 us before the first step and moves less than 0.2% over
* the last 5 us. Each measure starts from a sentinel so that a failed meas
* cannot pass.
let running = 1
foreach meter vm1 vm2 vm3 vm4
  let late = -1
  let high = 1
  let low  = -1
  meas tran late avg i($meter) from=38u to=40u
  meas tran high max i($meter) from=35u to=40u
  meas tran low  min i($meter) from=35u to=40u
  let running = running * (late ge 5e-6) * (late le 15e-6) * ((high - low) lt 0.002*late)
end

* ============================================================================
* Spread over the supply
* ============================================================================

* Each supply level is read over 0.9 us, ending 0.1 us before the next
* step, and the spread is taken relative to the 1.80 V level.
let deviation = vector(4)
let index     = 0
foreach meter vm1 vm2 vm3 vm4
  let highest = 0
  let lowest  = 1
  let nominal = -1
  let step    = 0
  while step < 5
    let start = 39u + step*5u
    let stop  = start + 0.9u
    let level = -1
    meas tran level avg i($meter) from=$&start to=$&stop
    let highest = max(highest, level)
    let lowest  = min(lowest, level)
    if step = 2
      let nominal = level
    end
    let step = step + 1
  end
  let deviation[index] = (highest - lowest)/abs(nominal)*100
  let index = index + 1
end

* ============================================================================
* Figures
* ============================================================================

if running
  let index = 0
  while index < 4
    let percent = deviation[index]
    echo deviation_pct = $&percent
    let index = index + 1
  end
else
  echo reference not running: an output is outside 5 uA to 15 uA or still moving at 40 us
  echo deviation_pct = 100
end
.endc

.end
