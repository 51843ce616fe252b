shim-bias start-up plot deck
* ----------------------------------------------------------------------------
* startup.sp    Supply ramp and output currents against time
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

xdut vdd 0 en trim4 trim3 trim2 trim1 trim0 out1 out2 out3 out4 irc1 irc2 shim_bias
.include benches/outputs.spice
.include benches/regulated.spice

.control
set meters = ( vm1 vm2 vm3 vm4 vmr1 vmr2 )
save i(vm1) i(vm2) i(vm3) i(vm4) i(vmr1) i(vmr2) v(vdd)
tran 20n 15u 0 20n

* ============================================================================
* Running check and start-up time
* ============================================================================

let ending = 15u
.include benches/settled.inc

let edge = 5u
.include benches/rise.inc

* ============================================================================
* Waveforms and figures
* ============================================================================

if running
  set wr_singlescale
  set wr_vecnames
  wrdata startup.txt v(vdd) i(vm1) i(vm2) i(vm3) i(vm4)
  echo t90_us = $&t90
else
  echo reference not running: an output is outside 1 uA to 50 uA or still moving at 15 us
  echo t90_us = 15
end
.endc

.end
