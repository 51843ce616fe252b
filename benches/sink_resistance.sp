shim-bias sink_resistance bench
* ----------------------------------------------------------------------------
* sink_resistance.sp    Sink output resistance at 1 Hz
* ----------------------------------------------------------------------------

.include spice/shim_bias.spice
.include benches/load.spice
.include benches/trim_bus.spice

* ============================================================================
* Supply and enable
* ============================================================================

vsup vramp 0   {vdd}
rsup vramp vdd 1
ren  vramp en  1k

* ============================================================================
* Reference, loads and the driven sinks
* ============================================================================

* Each sink sits at VDD/2 on a source of its own, and each is driven in
* turn at 1 Hz.
xdut vdd 0 en trim4 trim3 trim2 trim1 trim0 out1 out2 out3 out4 irc1 irc2
+ isnk1 isnk2 isnk3 isnk4 shim_bias
.include benches/outputs.spice
.include benches/regulated.spice

vsnk1 drive1 0 {vdd/2}
vsnk2 drive2 0 {vdd/2}
vsnk3 drive3 0 {vdd/2}
vsnk4 drive4 0 {vdd/2}

vms1 drive1 isnk1 0
vms2 drive2 isnk2 0
vms3 drive3 isnk3 0
vms4 drive4 isnk4 0

.control
save i(vm1) i(vm2) i(vm3) i(vm4) i(vmr1) i(vmr2) i(vms1) i(vms2) i(vms3) i(vms4)

* ============================================================================
* Operating point
* ============================================================================

* Results live in the const plot, because every analysis opens a new plot.
setplot const
let results = 0*vector(5)

op
let const.results[0] = 1
foreach meter vm1 vm2 vm3 vm4 vmr1 vmr2 vms1 vms2 vms3 vms4
  let level = i($meter)
  let const.results[0] = const.results[0] * (level ge 1e-6) * (level le 50e-6)
end

* ============================================================================
* Resistance of each driven sink
* ============================================================================

alter vsnk1 ac = 1
ac lin 1 1 1
let const.results[1] = 1/mag(i(vms1))/1e6

alter vsnk1 ac = 0
alter vsnk2 ac = 1
ac lin 1 1 1
let const.results[2] = 1/mag(i(vms2))/1e6

alter vsnk2 ac = 0
alter vsnk3 ac = 1
ac lin 1 1 1
let const.results[3] = 1/mag(i(vms3))/1e6

alter vsnk3 ac = 0
alter vsnk4 ac = 1
ac lin 1 1 1
let const.results[4] = 1/mag(i(vms4))/1e6

* ============================================================================
* Figures
* ============================================================================

setplot const
if results[0]
  let lowest = min(min(results[1], results[2]), min(results[3], results[4]))
  echo sink_rout_mohm = $&lowest
else
  echo reference not running at the operating point: an output is outside 1 uA to 50 uA
  echo sink_rout_mohm = 0
end
.endc

.end
