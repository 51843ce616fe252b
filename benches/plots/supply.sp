shim-bias supply plot deck
* ----------------------------------------------------------------------------
* supply.sp    Output current against supply voltage
* ----------------------------------------------------------------------------

.include spice/shim_bias.spice
.include benches/load.spice
.include benches/trim_bus.spice

* ============================================================================
* Supply and enable
* ============================================================================

* Enable and the trim bus follow vramp, so they track the swept supply.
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
* Sweep over the supply range
* ============================================================================

dc vsup 1.62 1.98 10m

let current = (i(vm1) + i(vm2) + i(vm3) + i(vm4))/4
let lowest  = min(vecmin(i(vm1)), min(vecmin(i(vm2)), min(vecmin(i(vm3)), vecmin(i(vm4)))))
let highest = max(vecmax(i(vm1)), max(vecmax(i(vm2)), max(vecmax(i(vm3)), vecmax(i(vm4)))))
let running = (lowest ge 1e-6) * (highest le 50e-6)

let nominal = -1
meas dc nominal find current at=1.8

* ============================================================================
* Curve and figures
* ============================================================================

if running
  set wr_singlescale
  set wr_vecnames
  wrdata supply.txt current
  let level     = nominal*1e6
  let deviation = (vecmax(current) - vecmin(current))/nominal*100
  echo iout_ua = $&level
  echo deviation_pct = $&deviation
else
  echo reference not running: an output is outside 1 uA to 50 uA in the sweep
  echo iout_ua = 0
  echo deviation_pct = 100
end
.endc

.end
