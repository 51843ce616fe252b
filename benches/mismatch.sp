shim-bias mismatch bench
* ----------------------------------------------------------------------------
* mismatch.sp    Output-to-output spread in one mismatch sample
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

* Every output is matched against every other, sinks against sources too,
* so the figure is the spread over all ten. The spreads within the six
* sources and within the four sinks are printed beside it.
let source = vector(6)
let sink   = vector(4)
let index  = 0
while index < 6
  let source[index] = final[index]
  let index = index + 1
end
let index = 0
while index < 4
  let sink[index] = final[index + 6]
  let index = index + 1
end
let spread        = (vecmax(final) - vecmin(final))/mean(final)*100
let source_spread = (vecmax(source) - vecmin(source))/mean(source)*100
let sink_spread   = (vecmax(sink) - vecmin(sink))/mean(sink)*100

if running
  echo spread_pct = $&spread
  echo source_spread_pct = $&source_spread
  echo sink_spread_pct = $&sink_spread
else
  echo reference not running: an output is outside 1 uA to 50 uA or still moving at 40 us
  echo spread_pct = 100
  echo source_spread_pct = 100
  echo sink_spread_pct = 100
end
.endc

.end
