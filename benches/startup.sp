shim-bias startup bench
* ----------------------------------------------------------------------------
* startup.sp    Start-up time and start-up block current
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
* Reference with the start-up block on its own ammeters
* ============================================================================

vmsup vdd   vddsu 0
vmsun vsssu 0     0
xdut vdd 0 vddsu vsssu en trim4 trim3 trim2 trim1 trim0 out1 out2 out3 out4 irc1 irc2
+ isnk1 isnk2 isnk3 isnk4 pg pc nc ng shim_bias_split
.include benches/outputs.spice
.include benches/regulated.spice
.include benches/sinks.spice

.control
set meters = ( vm1 vm2 vm3 vm4 vmr1 vmr2 vms1 vms2 vms3 vms4 )
save i(vm1) i(vm2) i(vm3) i(vm4) i(vmr1) i(vmr2) i(vms1) i(vms2) i(vms3) i(vms4) i(vmsup) i(vmsun) v(xdut.xstartup.k)
tran 20n 40u 0 20n

* ============================================================================
* Start-up time
* ============================================================================

let ending = 40u
.include benches/settled.inc

let edge = 5u
.include benches/rise.inc

* ============================================================================
* Overshoot and settling
* ============================================================================

* The ramp starts the core while the supply is still rising, so the peak is
* taken from the start of the ramp.
let edge = 0
.include benches/overshoot.inc
let settling = max(settling - 5, 0)

* ============================================================================
* Start-up block current
* ============================================================================

* The kick can leave through PG and the mirror as well as through the
* start-up block's own supply, so the larger of the two ammeters counts.
let supply = -1
let ground = -1
meas tran supply avg i(vmsup) from=38u to=40u
meas tran ground avg i(vmsun) from=38u to=40u
let startup_current = max(abs(supply), abs(ground))*1e6

* The kick gate must sit low once the core runs, or MNK keeps pulling
* on PG.
let kick = -1
meas tran kick avg v(xdut.xstartup.k) from=38u to=40u
let kick = kick*1000

* ============================================================================
* Figures
* ============================================================================

if running
  echo t90_us = $&t90
  echo su_current_ua = $&startup_current
  echo kick_mv = $&kick
  echo peak_ratio = $&peak
  echo settling_us = $&settling
else
  echo reference not running: an output is outside 1 uA to 50 uA or still moving at 40 us
  echo t90_us = 40
  echo su_current_ua = 1e6
  echo kick_mv = 1e6
  echo peak_ratio = 100
  echo settling_us = 40
end
.endc

.end
