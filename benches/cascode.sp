shim_cascode copy error bench
* ----------------------------------------------------------------------------
* cascode.sp    Copy error of the cascode mirror block
* ----------------------------------------------------------------------------

* ============================================================================
* Supply and block
* ============================================================================

vsup   vsupply 0       {vdd}
rsup   vsupply vdd     1

* PD only feeds amplifier gates in the next block, so it is left open.
xdut   vdd     0       pg      pc      nc      pd      shim_cascode

* ============================================================================
* Input sink and output hold
* ============================================================================

* NC is held where the core's RN puts it, about NG + I*RN.
vmin   pc      sink    0
iin    sink    0       10u
vmout  nc      0       0.75

.control
save i(vmin) i(vmout) v(pc)
op

* ============================================================================
* Figures
* ============================================================================

* The sink forces PC, so the operating point is the running one. It is still
* refused when either branch is outside 1 uA to 50 uA or PC is below ground.
let input   = i(vmin)
let output  = i(vmout)
let running = (input ge 1e-6) * (input le 50e-6) * (output ge 1e-6) * (output le 50e-6) * (v(pc) gt 0)

if running
  let error = abs(output/input - 1)*100
  echo copy_error_pct = $&error
else
  echo mirror not running: a branch is outside 1 uA to 50 uA or PC is below ground
  echo copy_error_pct = 100
end
.endc

.end
