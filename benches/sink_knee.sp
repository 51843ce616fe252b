shim-bias sink_knee bench
* ----------------------------------------------------------------------------
* sink_knee.sp    Lowest sink voltage within 1.5%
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

* The four sinks hang on one source, so all are swept at once, downward
* from VDD/2 so that each point starts from the running operating point.
xdut vdd 0 en trim4 trim3 trim2 trim1 trim0 out1 out2 out3 out4 irc1 irc2
+ isnk1 isnk2 isnk3 isnk4 shim_bias
.include benches/outputs.spice
.include benches/regulated.spice

vms1   sweep isnk1 0
vms2   sweep isnk2 0
vms3   sweep isnk3 0
vms4   sweep isnk4 0
vsweep sweep 0     {vdd/2}

.control
save i(vm1) i(vm2) i(vm3) i(vm4) i(vmr1) i(vmr2) i(vms1) i(vms2) i(vms3) i(vms4)
save v(vramp) v(sweep)

* ============================================================================
* Running check at VDD/2
* ============================================================================

* A failed operating point would fall back to a transient one, so every
* output is checked. Results live in the const plot, because every
* analysis opens a new plot.
setplot const
let centre  = vector(4)
let running = 1
let supply  = 0

op
foreach meter vm1 vm2 vm3 vm4 vmr1 vmr2 vms1 vms2 vms3 vms4
  let level = i($meter)
  let const.running = const.running * (level ge 1e-6) * (level le 50e-6)
end
let const.centre[0] = i(vms1)
let const.centre[1] = i(vms2)
let const.centre[2] = i(vms3)
let const.centre[3] = i(vms4)
let const.supply    = v(vramp)

* ============================================================================
* Knee of each sink
* ============================================================================

* The sweep runs from VDD/2 down to 0.05 V in 20 mV steps, because each
* point of the whole reference takes about 1 s. The knee is the lowest
* voltage from which every point up to VDD/2 lies within 1.5%, interpolated
* between the last point inside and the first outside. A sink that leaves
* the band just below VDD/2, or a sweep that stops short, reads VDD.
let top = const.supply/2
dc vsweep $&top 0.05 -20m
let knee   = const.supply + 0*vector(4)
let points = length(v(sweep))
let usable = (points ge 35) * (v(sweep)[points - 1] lt 0.061)
let output = 0
if usable
  foreach meter vms1 vms2 vms3 vms4
    let index    = 0
    let inside   = 1
    let previous = 0
    while index < points
      let change  = abs(i($meter)[index]/const.centre[output] - 1)
      let was     = inside
      let inside  = inside * (change le 0.015)
      let counted = inside * (index gt 0)
      let crossed = was * (1 - inside) * (index gt 1)
      if counted
        let knee[output] = v(sweep)[index]
      end
      if crossed
        let fraction     = (change - 0.015)/(change - previous)
        let knee[output] = v(sweep)[index] + fraction*(v(sweep)[index - 1] - v(sweep)[index])
      end
      let previous = change
      let index    = index + 1
    end
    let output = output + 1
  end
end

* ============================================================================
* Figures
* ============================================================================

if const.running
  let output = 0
  while output < 4
    let volts = knee[output]
    echo knee_v = $&volts
    let output = output + 1
  end
else
  echo reference not running: an output is outside 1 uA to 50 uA at VDD/2
  echo knee_v = $&const.supply
end
.endc

.end
