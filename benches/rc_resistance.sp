shim-bias rc_resistance bench
* ----------------------------------------------------------------------------
* rc_resistance.sp    Output resistance at 1 Hz, regulated and plain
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
* Reference, loads and the driven outputs
* ============================================================================

* IRC1, IRC2 and IOUT1 sit at VDD/2 on sources of their own, and each is
* driven in turn. The resistance is read at 1 Hz, because 0.2 pF alone
* would cap its magnitude at 0.8 GOhm at 1 kHz.
xdut vdd 0 en trim4 trim3 trim2 trim1 trim0 out1 out2 out3 out4 irc1 irc2
+ isnk1 isnk2 isnk3 isnk4 shim_bias

vm1 out1 0  {vdd/2}
vm2 out2 load2 0
vm3 out3 load3 0
vm4 out4 load4 0
xload2 load2 0 shim_load
xload3 load3 0 shim_load
xload4 load4 0 shim_load

vmr1 irc1 0 {vdd/2}
vmr2 irc2 0 {vdd/2}

.control
save i(vm1) i(vm2) i(vm3) i(vm4) i(vmr1) i(vmr2)

* ============================================================================
* Operating point
* ============================================================================

* Results live in the const plot, because every analysis opens a new plot.
setplot const
let results = 0*vector(4)

op
let const.results[0] = 1
foreach meter vm1 vm2 vm3 vm4 vmr1 vmr2
  let level = i($meter)
  let const.results[0] = const.results[0] * (level ge 1e-6) * (level le 50e-6)
end

* ============================================================================
* Resistance of each driven output
* ============================================================================

alter vmr1 ac = 1
ac lin 1 1 1
let const.results[1] = 1/mag(i(vmr1))/1e9

alter vmr1 ac = 0
alter vmr2 ac = 1
ac lin 1 1 1
let const.results[2] = 1/mag(i(vmr2))/1e9

alter vmr2 ac = 0
alter vm1  ac = 1
ac lin 1 1 1
let const.results[3] = 1/mag(i(vm1))/1e9

* ============================================================================
* Figures
* ============================================================================

setplot const
if results[0]
  let lower = min(results[1], results[2])
  let plain = results[3]
  echo rc_rout_gohm = $&lower
  echo plain_rout_gohm = $&plain
else
  echo reference not running at the operating point: an output is outside 1 uA to 50 uA
  echo rc_rout_gohm = 0
  echo plain_rout_gohm = 0
end
.endc

.end
