shim-bias supply rejection bench
* ----------------------------------------------------------------------------
* psrr.sp    Output current against supply ripple frequency
* ----------------------------------------------------------------------------

.include spice/shim_bias.spice
.include benches/load.spice
.include benches/trim_bus.spice

* ============================================================================
* Supply with ripple and enable
* ============================================================================

* Enable and the trim bus follow vramp, so they carry the ripple as pins
* tied to the supply would.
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

.control
save i(vm1) i(vm2) i(vm3) i(vm4) i(vmr1) i(vmr2) i(vms1) i(vms2) i(vms3) i(vms4) v(vdd)

* ============================================================================
* Operating point
* ============================================================================

* A failed operating point would fall back to a transient one and could
* leave the loop at zero, so the outputs are checked. Results live in the
* const plot, because every analysis opens a new plot.
* vector(n) counts up from 0, so every slot is cleared to 0, which reads as
* failing until a result is set.
setplot const
let results  = 0*vector(13)
let currents = 0*vector(10)

op
let currents[0] = i(vm1)
let currents[1] = i(vm2)
let currents[2] = i(vm3)
let currents[3] = i(vm4)
let currents[4] = i(vmr1)
let currents[5] = i(vmr2)
let currents[6] = i(vms1)
let currents[7] = i(vms2)
let currents[8] = i(vms3)
let currents[9] = i(vms4)
let results[5]  = (vecmin(currents) ge 1e-6) * (vecmax(currents) le 50e-6)
let results[6]  = v(vdd)

* ============================================================================
* Ripple from 10 Hz to 10 MHz
* ============================================================================

* Ten points a decade put 10 Hz, 10 kHz, 100 kHz, 1 MHz and 10 MHz at
* indices 0, 30, 40, 50 and 60. Each figure is the worst of the ten outputs,
* the magnitude of the current change over the DC current, per volt of
* ripple on the supply pin.
ac dec 10 10 10meg
let ripple = mag(v(vdd))
let slot = 0
foreach point 0 30 40 50 60
  let target = 10*10^($point/10)
  let worst  = 0
  let index  = 0
  foreach meter vm1 vm2 vm3 vm4 vmr1 vmr2 vms1 vms2 vms3 vms4
    let response = mag(i($meter))
    let change   = response[$point]/ripple[$point]/currents[index]*100
    let worst    = max(worst, change)
    let index    = index + 1
  end
  let results[slot]     = worst
  let results[slot + 8] = abs(frequency[$point]/target - 1) lt 1e-6
  let slot = slot + 1
end

* ============================================================================
* Figures
* ============================================================================

* The rejection in dB is 20 log of (dV/V) over (dI/I), so a larger figure
* is better and the worst output gives the smallest.
setplot const
let found = results[8] * results[9] * results[10] * results[11] * results[12]
if results[5] * found
  let slot = 0
  foreach band 10hz 10khz 100khz 1mhz 10mhz
    let change    = results[slot]
    let rejection = 20*log10(100/(change*results[6]))
    echo psrr_pct_$band = $&change
    echo psrr_db_$band = $&rejection
    let slot = slot + 1
  end
else
  echo reference not running at the operating point, or a frequency point is missing
  foreach band 10hz 10khz 100khz 1mhz 10mhz
    echo psrr_pct_$band = 1e6
    echo psrr_db_$band = -1e6
  end
end
.endc

.end
