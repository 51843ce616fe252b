shim-bias loop bench
* ----------------------------------------------------------------------------
* loop.sp    Closed-loop peaking of the beta-multiplier loop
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

* A small-signal current is injected into NG, where MN1 closes the loop,
* and into PG, the mirror gate that sets the loop's dominant pole. Each
* node's response to its own injection is flat or falls with frequency while
* the loop is well damped, and rises above its low-frequency value where
* the loop has a complex pole pair.
xdut vdd 0 vdd 0 en trim4 trim3 trim2 trim1 trim0 out1 out2 out3 out4 irc1 irc2
+ isnk1 isnk2 isnk3 isnk4 pg pc nc ng shim_bias_split
.include benches/outputs.spice
.include benches/regulated.spice
.include benches/sinks.spice

iinjng 0 ng dc 0 ac 1
iinjpg 0 pg dc 0 ac 0

.control
save i(vm1) i(vm2) i(vm3) i(vm4) i(vmr1) i(vmr2) v(ng) v(pg)

* ============================================================================
* Operating point
* ============================================================================

* Results live in the const plot and are set by index, because every
* analysis opens a new plot. The kick makes the zero-current state no
* solution, but a failed operating point would fall back to a transient one,
* so the point is checked. vector(n) counts up from 0, so the slots are
* cleared first.
setplot const
let results = 0*vector(3)

op
let results[0] = (i(vm1) ge 1e-6) * (i(vm1) le 50e-6) * (i(vm2) ge 1e-6) * (i(vm2) le 50e-6)
+             * (i(vm3) ge 1e-6) * (i(vm3) le 50e-6) * (i(vm4) ge 1e-6) * (i(vm4) le 50e-6)
+             * (i(vmr1) ge 1e-6) * (i(vmr1) le 50e-6) * (i(vmr2) ge 1e-6) * (i(vmr2) le 50e-6)

* ============================================================================
* Peaking at NG and at PG
* ============================================================================

* Peaking is the largest response over the one at 100 Hz, in dB. The
* running check goes in results[0] and the two peakings after it.
ac dec 20 100 1g
let response = mag(v(ng))
let results[1] = 20*log10(vecmax(response)/response[0])

alter iinjng ac = 0
alter iinjpg ac = 1
ac dec 20 100 1g
let response = mag(v(pg))
let results[2] = 20*log10(vecmax(response)/response[0])

* ============================================================================
* Figures
* ============================================================================

setplot const
if results[0]
  let worst = max(results[1], results[2])
  echo peaking_db = $&worst
else
  echo reference not running at the operating point: an output is outside 1 uA to 50 uA
  echo peaking_db = 100
end
.endc

.end
