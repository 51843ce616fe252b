shim-bias line bench
* ----------------------------------------------------------------------------
* line.sp    Output current against supply voltage
* ----------------------------------------------------------------------------

.include spice/shim_bias.spice
.include benches/load.spice
.include benches/trim_bus.spice

.option method=gear klu

* ============================================================================
* Supply staircase and enable
* ============================================================================

* The bench sets its own supply, whatever the corner's vdd. It ramps to
* 1.62 V, holds until the reference has settled at 40 us and then steps up
* to 1.98 V in four steps of 5 us each. Enable and the trim bus follow the
* supply.
vsup vramp 0   pwl(0      0
+                  5u     1.62
+                  40u    1.62
+                  40.5u  1.71
+                  45u    1.71
+                  45.5u  1.80
+                  50u    1.80
+                  50.5u  1.89
+                  55u    1.89
+                  55.5u  1.98
+                  60u    1.98)
rsup vramp vdd 1
ren  vramp en  1k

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
tran 20n 60u 0 20n

* ============================================================================
* Running check at 1.62 V
* ============================================================================

let ending = 40u
.include benches/settled.inc

* ============================================================================
* Spread over the supply
* ============================================================================

* Each supply level is read over 0.9 us, ending 0.1 us before the next
* step, and the spread is taken relative to the 1.80 V level.
let deviation = vector(count)
let index     = 0
foreach meter $meters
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
  while index < count
    let percent = deviation[index]
    echo deviation_pct = $&percent
    let index = index + 1
  end
else
  echo reference not running: an output is outside 1 uA to 50 uA or still moving at 40 us
  echo deviation_pct = 100
end
.endc

.end
