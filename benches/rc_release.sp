shim-bias rc_release bench
* ----------------------------------------------------------------------------
* rc_release.sp    Regulated outputs released from VDD
* ----------------------------------------------------------------------------

.include spice/shim_bias.spice
.include benches/load.spice
.include benches/trim_bus.spice

.option method=gear klu

* ============================================================================
* Supply and enable
* ============================================================================

vsup vramp 0   pwl(0 0 5u {vdd})
rsup vramp vdd 1
ren  vramp en  1k

* ============================================================================
* Reference, loads and the holding switches
* ============================================================================

* IRC1 and IRC2 are held at VDD from 40 us to 60 us, after the reference has
* settled. Holding drives Xk to VDD and each amplifier's output to its floor.
xdut vdd 0 en trim4 trim3 trim2 trim1 trim0 out1 out2 out3 out4 irc1 irc2
+ isnk1 isnk2 isnk3 isnk4 shim_bias
.include benches/outputs.spice
.include benches/regulated.spice
.include benches/sinks.spice

.model hold sw vt=0.5 vh=0.1 ron=1 roff=1e12
vhold  control 0      pwl(0 0 40u 0 40.001u 1 60u 1 60.001u 0)
shold1 loadr1  vdd    control 0 hold
shold2 loadr2  vdd    control 0 hold

.control
set meters = ( vm1 vm2 vm3 vm4 vmr1 vmr2 vms1 vms2 vms3 vms4 )
save i(vm1) i(vm2) i(vm3) i(vm4) i(vmr1) i(vmr2) i(vms1) i(vms2) i(vms3) i(vms4)
tran 20n 80u 0 20n

* ============================================================================
* Running before the hold and at the end
* ============================================================================

* Each released output must settle, and come back to within 1% of where it
* was before the hold.
let ending = 40u
.include benches/settled.inc
let before         = final
let running_before = running

let ending = 80u
.include benches/settled.inc
let index = 4
while index < 6
  let running = running * (abs(final[index] - before[index]) lt 0.01*before[index])
  let index   = index + 1
end

* ============================================================================
* Release time
* ============================================================================

* Taken at the last sample outside 1% of the final value, from the release
* at 60 us.
let released = 60u
let index    = 4
foreach meter vmr1 vmr2
  let outside  = abs(i($meter) - final[index]) gt 0.01*final[index]
  let released = max(released, vecmax(time*outside*(time ge 60u)))
  let index    = index + 1
end
let release = (released - 60u)*1e6

* ============================================================================
* Figures
* ============================================================================

if running_before * running
  echo rc_release_us = $&release
else
  echo reference not running: an output is outside 1 uA to 50 uA, still moving or not back after the hold
  echo rc_release_us = 20
end
.endc

.end
