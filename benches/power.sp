shim-bias power bench
* ----------------------------------------------------------------------------
* power.sp    Supply power with every output loaded
* ----------------------------------------------------------------------------

.include spice/shim_bias.spice
.include benches/load.spice

.option method=gear

* ============================================================================
* Supply, enable and trim
* ============================================================================

vsup   vramp   0       pwl(0 0 5u {vdd})
rsup   vramp   vsupply 1
vmsup  vsupply vdd     0
ren    vramp   en      1k
rtrim4 vramp   trim4   1k
rtrim3 trim3   0       1k
rtrim2 trim2   0       1k
rtrim1 trim1   0       1k
rtrim0 trim0   0       1k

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
save i(vm1) i(vm2) i(vm3) i(vm4) i(vmsup) v(vdd)
tran 20n 40u 0 20n

* ============================================================================
* Running check
* ============================================================================

* The core is judged running when every output sits between 5 uA and 15 uA
* over the last 2 us and moves less than 0.2% over the last 5 us. Each
* measure starts from a sentinel so that a failed meas cannot pass.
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
* Supply power
* ============================================================================

* Taken at the supply pin, after the 1 Ohm source resistance.
let power = -1
let draw  = v(vdd)*i(vmsup)
meas tran power avg draw from=38u to=40u
let microwatt = power*1e6

* ============================================================================
* Figures
* ============================================================================

if running
  echo supply_uw = $&microwatt
else
  echo reference not running: an output is outside 5 uA to 15 uA or still moving at 40 us
  echo supply_uw = 1e6
end
.endc

.end
