shim-bias poly resistor noise bench
* ----------------------------------------------------------------------------
* poly_noise.sp    Thermal noise of the kit's poly resistors
* ----------------------------------------------------------------------------

* Noise analysis does not run under KLU, so Sparse is selected.
.option sparse

* ============================================================================
* One unit of RS and one strip of RN
* ============================================================================

* Each resistor carries 10 uA from a current source into its top end, with
* its lower end and its substrate on VSS, as RS does in the core. The kit's
* model has no voltage coefficient, so RN needs no lift to its level above
* VSS.
ifeedrs 0     toprs dc 10u ac 1
ifeedrn 0     toprn dc 10u ac 0
xrs     toprs 0     0  sky130_fd_pr__res_high_po_5p73 l=2.15
xrn     toprn 0     0  sky130_fd_pr__res_high_po_0p69 l=15.5

* analysis temperature in C
btemp celsius 0 v=temper

.control

* ============================================================================
* Resistance and temperature
* ============================================================================

* vector(n) counts up from 0, so every slot is cleared to 0, which reads as
* failing until a result is set.
setplot const
let results = 0*vector(5)

op
let results[0] = v(toprs)/10u
let results[1] = v(toprn)/10u
let results[2] = v(celsius) - kelvin

* ============================================================================
* Output noise of each resistor at 1 kHz
* ============================================================================

noise v(toprs) ifeedrs dec 1 1k 10k
setplot previous
let results[3] = onoise_spectrum[0]^2

alter ifeedrs ac = 0
alter ifeedrn ac = 1
noise v(toprn) ifeedrn dec 1 1k 10k
setplot previous
let results[4] = onoise_spectrum[0]^2

* ============================================================================
* Figures
* ============================================================================

* Each ratio is the simulated noise power density over 4kTR.
setplot const
let kelvins = results[2]
let valid   = (results[0] gt 10) * (results[0] lt 1e6) * (results[1] gt 10) * (results[1] lt 1e6)
+           * (kelvins gt 200) * (kelvins lt 400)
if valid
  let ratio = results[3]/(4*boltz*kelvins*results[0])
  echo ratio_5p73 = $&ratio
  let ratio = results[4]/(4*boltz*kelvins*results[1])
  echo ratio_0p69 = $&ratio
else
  echo resistance or temperature outside its range: no noise ratio
  echo ratio_5p73 = 0
  echo ratio_0p69 = 0
end
.endc

.end
