shim-bias power bench
* ----------------------------------------------------------------------------
* power.sp    Supply power with every output loaded
* ----------------------------------------------------------------------------

.include spice/shim_bias.spice
.include benches/load.spice
.include benches/trim_bus.spice

.option method=gear

* ============================================================================
* Supply and enable
* ============================================================================

vsup   vramp   0       pwl(0 0 5u {vdd})
rsup   vramp   vsupply 1
vmsup  vsupply vdd     0
vmfeed vsupply feed    0
ren    vramp   en      1k

* ============================================================================
* Reference and loads
* ============================================================================

xdut vdd 0 en trim4 trim3 trim2 trim1 trim0 out1 out2 out3 out4 irc1 irc2
+ isnk1 isnk2 isnk3 isnk4 shim_bias
.include benches/outputs.spice
.include benches/regulated.spice

* The sink loads draw from the bench supply through an ammeter of their
* own, so the pin power is read without them.
vms1 loads1 isnk1 0
vms2 loads2 isnk2 0
vms3 loads3 isnk3 0
vms4 loads4 isnk4 0

xloads1 feed loads1 shim_sink_load
xloads2 feed loads2 shim_sink_load
xloads3 feed loads3 shim_sink_load
xloads4 feed loads4 shim_sink_load

.control
set meters = ( vm1 vm2 vm3 vm4 vmr1 vmr2 vms1 vms2 vms3 vms4 )
save i(vm1) i(vm2) i(vm3) i(vm4) i(vmr1) i(vmr2) i(vms1) i(vms2) i(vms3) i(vms4)
save i(vmsup) i(vmfeed) v(vdd) v(feed)
tran 20n 40u 0 20n

* ============================================================================
* Figures
* ============================================================================

let ending = 40u
.include benches/settled.inc

* Both are taken after the 1 Ohm source resistance. The total adds what
* the sink loads draw from the same supply.
let power = -1
let loads = -1
let draw  = v(vdd)*i(vmsup)
let feeds = v(feed)*i(vmfeed)
meas tran power avg draw from=38u to=40u
meas tran loads avg feeds from=38u to=40u
let microwatt = power*1e6
let total     = (power + loads)*1e6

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
