shim-bias temperature plot deck
* ----------------------------------------------------------------------------
* temperature.sp    Output current against temperature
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
* Reference and loads
* ============================================================================

xdut vdd 0 en trim4 trim3 trim2 trim1 trim0 out1 out2 out3 out4 irc1 irc2 shim_bias
.include benches/outputs.spice
.include benches/regulated.spice

.control
save i(vm1) i(vm2) i(vm3) i(vm4)

* ============================================================================
* Sweep over the temperature range
* ============================================================================

* The sweep sets the circuit temperature in place of the corner's own.
dc temp -40 105 5

let current = (i(vm1) + i(vm2) + i(vm3) + i(vm4))/4
let lowest  = min(vecmin(i(vm1)), min(vecmin(i(vm2)), min(vecmin(i(vm3)), vecmin(i(vm4)))))
let highest = max(vecmax(i(vm1)), max(vecmax(i(vm2)), max(vecmax(i(vm3)), vecmax(i(vm4)))))
let running = (lowest ge 1e-6) * (highest le 50e-6)

let cold    = -1
let room    = -1
let hot     = -1
meas dc cold find current at=-40
meas dc room find current at=27
meas dc hot  find current at=105

* ============================================================================
* Curve and figures
* ============================================================================

* Drift is the change from -40 C to 105 C over the 27 C value.
if running
  set wr_singlescale
  set wr_vecnames
  wrdata temperature.txt current
  let level = room*1e6
  let drift = (hot - cold)/room*100
  echo iout_ua = $&level
  echo drift_pct = $&drift
else
  echo reference not running: an output is outside 1 uA to 50 uA in the sweep
  echo iout_ua = 0
  echo drift_pct = 100
end
.endc

.end
