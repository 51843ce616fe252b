shim-bias function bench
* ----------------------------------------------------------------------------
* function.sp    Output currents after a supply ramp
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
tran 20n 40u 0 20n

* ============================================================================
* Figures
* ============================================================================

let ending = 40u
.include benches/settled.inc

if running
  let index = 0
  while index < count
    let current = final[index]*1e6
    echo iout_ua = $&current
    let index = index + 1
  end
else
  echo reference not running: an output is outside 1 uA to 50 uA or still moving at 40 us
  echo iout_ua = 0
end
.endc

.end
