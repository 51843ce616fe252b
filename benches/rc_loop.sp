shim-bias rc_loop bench
* ----------------------------------------------------------------------------
* rc_loop.sp    Closed-loop peaking of the regulated cascodes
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
* Reference, loads and injection
* ============================================================================

* Current injected into PC moves PD through MPCA, and each amplifier makes
* its copy's drain Xk follow PD. The response of Xk over that of PD is the
* regulated loop's closed-loop gain, flat near 1 while the loop is well
* damped and rising above 1 where it has a complex pole pair.
xdut vdd 0 vdd 0 en trim4 trim3 trim2 trim1 trim0 out1 out2 out3 out4 irc1 irc2
+ isnk1 isnk2 isnk3 isnk4 pg pc nc ng shim_bias_split
.include benches/outputs.spice
.include benches/regulated.spice
.include benches/sinks.spice

* Extra load on each regulated output, over the load's own 0.2 pF. The
* loop has poles at Gk and at Xk, so it is run with the lightest and the
* heaviest total load, 0.2 pF and 10 pF, in one process.
cloadr1 loadr1 0 1e-18
cloadr2 loadr2 0 1e-18

iinjpc 0 pc dc 0 ac 1

.control
save i(vm1) i(vm2) i(vm3) i(vm4) i(vmr1) i(vmr2)
+ v(xdut.pd) v(xdut.xrcbank.x1) v(xdut.xrcbank.x2)

* ============================================================================
* Operating point
* ============================================================================

* Results live in the const plot, because every analysis opens a new plot.
setplot const
let results = 0*vector(5)

op
let const.results[0] = 1
foreach meter vm1 vm2 vm3 vm4 vmr1 vmr2
  let level = i($meter)
  let const.results[0] = const.results[0] * (level ge 1e-6) * (level le 50e-6)
end

* ============================================================================
* Peaking of X1 and X2 over PD
* ============================================================================

* Peaking is the largest response over the one at 100 Hz, in dB.
ac dec 20 100 1g
let response = mag(v(xdut.xrcbank.x1)/v(xdut.pd))
let const.results[1] = 20*log10(vecmax(response)/response[0])
let response = mag(v(xdut.xrcbank.x2)/v(xdut.pd))
let const.results[2] = 20*log10(vecmax(response)/response[0])

alter cloadr1 = 9.8p
alter cloadr2 = 9.8p
ac dec 20 100 1g
let response = mag(v(xdut.xrcbank.x1)/v(xdut.pd))
let const.results[3] = 20*log10(vecmax(response)/response[0])
let response = mag(v(xdut.xrcbank.x2)/v(xdut.pd))
let const.results[4] = 20*log10(vecmax(response)/response[0])

* ============================================================================
* Figures
* ============================================================================

setplot const
if results[0]
  let light = max(results[1], results[2])
  let heavy = max(results[3], results[4])
  let worst = max(light, heavy)
  echo rc_peaking_db = $&worst
  echo rc_peaking_light_db = $&light
  echo rc_peaking_heavy_db = $&heavy
else
  echo reference not running at the operating point: an output is outside 1 uA to 50 uA
  echo rc_peaking_db = 100
  echo rc_peaking_light_db = 100
  echo rc_peaking_heavy_db = 100
end
.endc

.end
