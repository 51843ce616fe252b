shim-bias drift bench
* ----------------------------------------------------------------------------
* drift.sp    Output drift from -40 C to 105 C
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

* ============================================================================
* Three temperatures in one process
* ============================================================================

* Each temperature gets its own start-up from the supply ramp. The option is
* set without a reset, because a reset restores the netlist temperature. The
* results live in the const plot, because every transient opens a new plot.
setplot const
let outputs = 0
foreach meter $meters
  let outputs = outputs + 1
end
let currents = vector(3*outputs)
let alive    = 1
let slot     = 0
foreach celsius -40 27 105
  option temp=$celsius
  tran 20n 40u 0 20n
  let ending = 40u
.include benches/settled.inc
  let alive = alive * running
  let index = 0
  while index < count
    let currents[slot + index] = final[index]
    let index = index + 1
  end
  let slot = slot + count
end

* ============================================================================
* Figures
* ============================================================================

* Drift is the change from -40 C to 105 C over the 27 C value.
if alive
  let index = 0
  while index < count
    let drift = (currents[index + 2*count] - currents[index])/currents[index + count]*100
    echo drift_pct = $&drift
    let index = index + 1
  end
else
  echo reference not running: an output is outside 1 uA to 50 uA or still moving at 40 us
  echo drift_pct = 100
end
.endc

.end
