shim-bias core drain sensitivity bench
* ----------------------------------------------------------------------------
* core.sp    Core current against the cascode drain voltage
* ----------------------------------------------------------------------------

* ============================================================================
* Supply, trim code 16 and NC feed
* ============================================================================

vsup   vdd   0     {vdd}
rtrim4 vdd   trim4 1k
rtrim3 trim3 0     1k
rtrim2 trim2 0     1k
rtrim1 trim1 0     1k
rtrim0 trim0 0     1k
ifeed  vdd   nc    10u

* ============================================================================
* Core with its drain held
* ============================================================================

* PC is swept over the 0.36 V that it moves between 1.62 V and 1.98 V of
* supply, from its level at 1.62 V.
vpc pc 0 0.32

xdut 0 ng nc pc trim0 trim1 trim2 trim3 trim4 shim_core

.control
dc vpc 0.32 0.68 0.36

* ============================================================================
* Figures
* ============================================================================

let current = -i(vpc)
let low     = current[0]
let high    = current[1]
let working = (low ge 1e-6) * (low le 50e-6) * (high ge 1e-6) * (high le 50e-6)
if working
  let change = (high - low)/low*100
  echo drain_sensitivity_pct = $&change
else
  echo core not working: the PC current is outside 1 uA to 50 uA
  echo drain_sensitivity_pct = 100
end
.endc

.end
