shim-bias output characteristic plot deck
* ----------------------------------------------------------------------------
* output.sp    Output current against output voltage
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
* Reference with IOUT1 swept
* ============================================================================

xdut vdd 0 en trim4 trim3 trim2 trim1 trim0 out1 out2 out3 out4 irc1 irc2 shim_bias

vm1    out1  sweep 0
vsweep sweep 0     {vdd/2}

vm2 out2 load2 0
vm3 out3 load3 0
vm4 out4 load4 0

xload2 load2 0 shim_load
xload3 load3 0 shim_load
xload4 load4 0 shim_load
.include benches/regulated.spice

.control
save i(vm1) i(vm2) i(vm3) i(vm4) v(sweep) v(vramp)

* ============================================================================
* Operating point at VDD/2
* ============================================================================

* Results live in the const plot, because every analysis opens a new plot.
* The kick makes the zero-current state no solution, but a failed operating
* point falls back to a transient one, so the point is checked.
setplot const
let results = vector(4)

op
let results[0] = v(vramp)
let results[1] = i(vm1)
let results[2] = (i(vm1) ge 1e-6) * (i(vm1) le 50e-6) * (i(vm2) ge 1e-6) * (i(vm2) le 50e-6)
+             * (i(vm3) ge 1e-6) * (i(vm3) le 50e-6) * (i(vm4) ge 1e-6) * (i(vm4) le 50e-6)

* ============================================================================
* Sweep from 0 V to VDD
* ============================================================================

let top = results[0]
dc vsweep 0 $&top 10m

* The three loaded outputs must stay in the running window at every point.
let loaded_low  = min(vecmin(i(vm2)), min(vecmin(i(vm3)), vecmin(i(vm4))))
let loaded_high = max(vecmax(i(vm2)), max(vecmax(i(vm3)), vecmax(i(vm4))))
let results[3]  = (loaded_low ge 1e-6) * (loaded_high le 50e-6)

* Deviation from the VDD/2 value inside the compliance window
let window    = (v(sweep) ge 0.2 - 1e-6) * (v(sweep) le results[0] - 0.6 + 1e-6)
let deviation = vecmax(abs(i(vm1) - results[1]) * window)/results[1]*100

* ============================================================================
* Curve and figures
* ============================================================================

if results[2] * results[3]
  set wr_singlescale
  set wr_vecnames
  wrdata output.txt i(vm1)
  let centre = results[1]*1e6
  echo iout_ua = $&centre
  echo deviation_pct = $&deviation
else
  echo reference not running: an output is outside 1 uA to 50 uA at VDD/2 or in the sweep
  echo iout_ua = 0
  echo deviation_pct = 100
end
.endc

.end
