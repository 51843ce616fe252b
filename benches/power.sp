shim-bias power bench
* ----------------------------------------------------------------------------
* power.sp    Supply power with every output loaded
* ----------------------------------------------------------------------------

.include spice/shim_bias.spice
.include benches/load.spice
.include benches/trim_bus.spice

.option method=gear klu

* ============================================================================
* Supply and enable
* ============================================================================

* The IP's VDD pin sits behind vmsup, while the sink loads of
* benches/sinks.spice hang on the bench supply vdd ahead of it, so vmall
* reads the pin and the sink loads together.
vsup   vramp   0       pwl(0 0 5u {vdd})
rsup   vramp   vsupply 1
vmall  vsupply vdd     0
vmsup  vdd     pin     0
ren    vramp   en      1k

* ============================================================================
* Reference and loads
* ============================================================================

xdut pin 0 en trim4 trim3 trim2 trim1 trim0 out1 out2 out3 out4 irc1 irc2
+ isnk1 isnk2 isnk3 isnk4 shim_bias
.include benches/outputs.spice
.include benches/regulated.spice
.include benches/sinks.spice

.control
set meters = ( vm1 vm2 vm3 vm4 vmr1 vmr2 vms1 vms2 vms3 vms4 )
save i(vm1) i(vm2) i(vm3) i(vm4) i(vmr1) i(vmr2) i(vms1) i(vms2) i(vms3) i(vms4)
save i(vmsup) i(vmall) v(pin) v(vdd)
tran 20n 40u 0 20n

* ============================================================================
* Figures
* ============================================================================

let ending = 40u
.include benches/settled.inc

* Both are taken after the 1 Ohm source resistance. The total adds what
* the sink loads draw from the same supply.
let power = -1
let whole = -1
let draw  = v(pin)*i(vmsup)
let drawn = v(vdd)*i(vmall)
meas tran power avg draw from=38u to=40u
meas tran whole avg drawn from=38u to=40u
let microwatt = power*1e6
let total     = whole*1e6

if running
  echo supply_uw = $&microwatt
  echo total_uw = $&total
else
  echo reference not running: an output is outside 1 uA to 50 uA or still moving at 40 us
  echo supply_uw = 1e6
  echo total_uw = 1e6
end
.endc

.end
