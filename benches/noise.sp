shim-bias output noise bench
* ----------------------------------------------------------------------------
* noise.sp    Output noise current of IOUT1
* ----------------------------------------------------------------------------

.include spice/shim_bias.spice
.include benches/load.spice
.include benches/trim_bus.spice

* Noise analysis does not run under KLU, so Sparse is selected.
.option sparse

* ============================================================================
* Supply and enable
* ============================================================================

vsup vramp 0   dc {vdd} ac 1
rsup vramp vdd 1
ren  vramp en  1k

* ============================================================================
* Reference and loads
* ============================================================================

xdut vdd 0 en trim4 trim3 trim2 trim1 trim0 out1 out2 out3 out4 irc1 irc2
+ isnk1 isnk2 isnk3 isnk4 shim_bias
.include benches/outputs.spice
.include benches/regulated.spice
.include benches/sinks.spice

* Noise analysis takes a voltage output, so the current in vm1 is read as
* the voltage of a 1 Ohm transresistance.
hsense sense 0 vm1 1

.control

* ============================================================================
* Operating point
* ============================================================================

* A failed operating point would fall back to a transient one and could
* leave the loop at zero, so the outputs are checked before the noise run.
* vector(n) counts up from 0, so every slot is cleared to 0, which reads as
* failing until a result is set.
setplot const
let results = 0*vector(6)

op
let results[0] = (i(vm1) ge 1e-6) * (i(vm1) le 50e-6) * (i(vm2) ge 1e-6) * (i(vm2) le 50e-6)
+             * (i(vm3) ge 1e-6) * (i(vm3) le 50e-6) * (i(vm4) ge 1e-6) * (i(vm4) le 50e-6)
+             * (i(vmr1) ge 1e-6) * (i(vmr1) le 50e-6) * (i(vmr2) ge 1e-6) * (i(vmr2) le 50e-6)
print i(vm1) i(vm2) i(vm3) i(vm4) i(vmr1) i(vmr2)

* ============================================================================
* Noise from 1 kHz to 10 MHz
* ============================================================================

* Twenty points a decade put 1 kHz, 10 kHz, 100 kHz and 1 MHz at indices 0,
* 20, 40 and 60. The total is integrated over the whole sweep.
noise v(sense) vsup dec 20 1k 10meg
let results[5] = onoise_total
setplot previous
let index = 0
while index < 4
  let point = 20*index
  let error = abs(frequency[point]/(1e3*10^index) - 1)
  if error lt 1e-6
    let results[index + 1] = onoise_spectrum[point]
  else
    let results[index + 1] = -1
  end
  let index = index + 1
end

* ============================================================================
* Figures
* ============================================================================

setplot const
let found = (results[1] gt 0) * (results[2] gt 0) * (results[3] gt 0) * (results[4] gt 0)
if results[0] * found
  let index = 0
  foreach name in_1khz_pa in_10khz_pa in_100khz_pa in_1mhz_pa
    let density = results[index + 1]*1e12
    echo $name = $&density
    let index = index + 1
  end
  let total = results[5]*1e9
  echo in_total_na = $&total
else
  echo reference not running at the operating point, or a noise point is missing
  foreach name in_1khz_pa in_10khz_pa in_100khz_pa in_1mhz_pa in_total_na
    echo $name = 1e6
  end
end
.endc

.end
