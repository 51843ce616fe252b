shim-bias mismatch bench
* ----------------------------------------------------------------------------
* mismatch.sp    Output-to-output spread in one mismatch sample
* ----------------------------------------------------------------------------

.include spice/shim_bias.spice
.include benches/load.spice
.include benches/trim_bus.spice

.option method=gear

* ============================================================================
* Supply and enable
* ============================================================================

vsup vramp 0   pwl(0 0 5u {vdd})
rsup vramp vdd 1
ren  vramp en  1k

* ============================================================================
* Reference and loads
* ============================================================================

xdut vdd 0 en trim4 trim3 trim2 trim1 trim0 out1 out2 out3 out4 shim_bias
.include benches/outputs.spice

.control
save i(vm1) i(vm2) i(vm3) i(vm4)
tran 20n 40u 0 20n

* ============================================================================
* Figures
* ============================================================================

let ending = 40u
.include benches/settled.inc

let spread = (vecmax(final) - vecmin(final))/mean(final)*100

if running
  echo spread_pct = $&spread
else
  echo reference not running: an output is outside 1 uA to 50 uA or still moving at 40 us
  echo spread_pct = 100
end
.endc

.end
