shim-bias brown-out plot deck
* ----------------------------------------------------------------------------
* brownout.sp    Output current through a supply dip
* ----------------------------------------------------------------------------

.include spice/shim_bias.spice
.include benches/load.spice
.include benches/trim_bus.spice

.option method=gear

* ============================================================================
* Supply with one dip
* ============================================================================

* The dip has the shape of the brown-out bench (0.5 us down, 20 us at the
* dip level, 0.5 us up) but starts at 20 us to keep the run short. A run at
* another depth appends its own .param dip.
.param dip = 1.07

vsup vramp 0   pwl(0 0 5u {vdd} 20u {vdd} 20.5u {dip} 40.5u {dip} 41u {vdd})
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
tran 20n 60u 0 20n

* ============================================================================
* Running before the dip and after recovery
* ============================================================================

let ending = 20u
.include benches/settled.inc
let running_before = running

let ending = 60u
.include benches/settled.inc

* ============================================================================
* Recovery time and dip level
* ============================================================================

let edge = 41u
.include benches/rise.inc

let bottom = -1
meas tran bottom min v(vdd) from=21u to=40u

* ============================================================================
* Waveforms and figures
* ============================================================================

if running_before * running
  set wr_singlescale
  set wr_vecnames
  wrdata brownout.txt v(vdd) i(vm1) i(vm2) i(vm3) i(vm4)
  echo recovery_us = $&t90
  echo dip_v = $&bottom
else
  echo reference not running before the dip or after recovery
  echo recovery_us = 40
  echo dip_v = 0
end
.endc

.end
