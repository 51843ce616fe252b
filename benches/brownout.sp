shim-bias brown-out bench
* ----------------------------------------------------------------------------
* brownout.sp    Recovery from a supply dip
* ----------------------------------------------------------------------------

.include spice/shim_bias.spice
.include benches/load.spice
.include benches/trim_bus.spice

.option method=gear

* ============================================================================
* Supply with one dip
* ============================================================================

* The supply ramps up, runs until 40 us, falls to the dip level in 0.5 us,
* stays there for 20 us and returns in 0.5 us. Enable and the trim bus
* follow the supply, as pins tied to it would. A sign-off run at another
* depth appends its own .param dip.
.param dip = 0.95

vsup vramp 0   pwl(0 0 5u {vdd} 40u {vdd} 40.5u {dip} 60.5u {dip} 61u {vdd})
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
tran 20n 101u 0 20n

* ============================================================================
* Running before the dip and after recovery
* ============================================================================

let ending = 40u
.include benches/settled.inc
let running_before = running

let ending = 101u
.include benches/settled.inc

* ============================================================================
* Recovery time
* ============================================================================

let edge = 61u
.include benches/rise.inc

* ============================================================================
* Figures
* ============================================================================

if running_before * running
  echo recovery_us = $&t90
else
  echo reference not running before the dip or after recovery
  echo recovery_us = 40
end
.endc

.end
