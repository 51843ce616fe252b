shim-bias rc_compliance bench
* ----------------------------------------------------------------------------
* rc_compliance.sp    Regulated outputs against output voltage
* ----------------------------------------------------------------------------

.include spice/shim_bias.spice
.include benches/load.spice
.include benches/trim_bus.spice

.option klu

* ============================================================================
* Supply and enable
* ============================================================================

vsup vramp 0   {vdd}
rsup vramp vdd 1
ren  vramp en  1k

* ============================================================================
* Reference, loads and the swept source
* ============================================================================

* IRC1 and IRC2 hang on one source, so both are swept at once. The row asks
* for 0.01%, about 1 nA, which is finer than a transient's tolerances, so
* the outputs are read from a DC sweep.
xdut vdd 0 en trim4 trim3 trim2 trim1 trim0 out1 out2 out3 out4 irc1 irc2
+ isnk1 isnk2 isnk3 isnk4 shim_bias
.include benches/outputs.spice
.include benches/sinks.spice

vmr1   irc1  sweep 0
vmr2   irc2  sweep 0
vsweep sweep 0     {vdd/2}

.control
save i(vm1) i(vm2) i(vm3) i(vm4) i(vmr1) i(vmr2) v(vramp)

* ============================================================================
* Running check at VDD/2
* ============================================================================

* The kick makes the zero-current state no solution, but a failed operating
* point would fall back to a transient one, so every output is checked.
* Results live in the const plot, because every analysis opens a new plot.
setplot const
let centre  = vector(2)
let running = 1
let top     = 0
let step    = 0

op
foreach meter vm1 vm2 vm3 vm4 vmr1 vmr2
  let level = i($meter)
  let const.running = const.running * (level ge 1e-6) * (level le 50e-6)
end
let const.centre[0] = i(vmr1)
let const.centre[1] = i(vmr2)
let const.top       = v(vramp) - 0.6
let const.step      = (const.top - 0.2)/40

* ============================================================================
* Deviation from the VDD/2 value
* ============================================================================

dc vsweep 0.2 $&const.top $&const.step
let deviation    = vector(2)
let deviation[0] = vecmax(abs(i(vmr1) - const.centre[0]))/const.centre[0]*100
let deviation[1] = vecmax(abs(i(vmr2) - const.centre[1]))/const.centre[1]*100

* ============================================================================
* Figures
* ============================================================================

if const.running
  let index = 0
  while index < 2
    let percent = deviation[index]
    echo rc_deviation_pct = $&percent
    let index = index + 1
  end
else
  echo reference not running: an output is outside 1 uA to 50 uA at VDD/2
  echo rc_deviation_pct = 100
end
.endc

.end
