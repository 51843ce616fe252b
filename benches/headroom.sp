shim-bias headroom bench
* ----------------------------------------------------------------------------
* headroom.sp    Voltage drops along the input branch
* ----------------------------------------------------------------------------

.include spice/shim_bias.spice
.include benches/load.spice
.include benches/trim_bus.spice

.option method=gear klu

* ============================================================================
* Supply and enable
* ============================================================================

vsup vramp 0   pwl(0 0 5u {vdd})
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
set meters = ( vm1 vm2 vm3 vm4 vmr1 vmr2 vms1 vms2 vms3 vms4 )
save i(vm1) i(vm2) i(vm3) i(vm4) i(vmr1) i(vmr2) i(vms1) i(vms2) i(vms3) i(vms4) v(vdd) v(xdut.pg) v(xdut.pc)
+ v(xdut.xsplit.pd) v(xdut.xsplit.xcore.x) v(xdut.xsplit.xcore.s)
tran 20n 40u 0 20n

* ============================================================================
* Drops at the settled operating point
* ============================================================================

let ending = 40u
.include benches/settled.inc

* The input branch runs from VDD through MPA (drain A), MPCA, PG, RC, PC,
* MNC2, X, MN2 and S to RS. MNC2 takes up whatever the other elements leave
* of the supply, so its drain-source voltage is the branch's slack.
let drops = vector(6)
let index = 0
foreach drop v(vdd)-v(xdut.pg) v(vdd)-v(xdut.xsplit.pd) v(xdut.pg)-v(xdut.pc) v(xdut.pc)-v(xdut.xsplit.xcore.x) v(xdut.xsplit.xcore.x)-v(xdut.xsplit.xcore.s) v(xdut.xsplit.xcore.s)
  let level = -1
  let across = $drop
  meas tran level avg across from=38u to=40u
  let drops[index] = level*1000
  let index = index + 1
end

* ============================================================================
* Figures
* ============================================================================

if running
  let index = 0
  foreach name mpa_vsg_mv mpa_vsd_mv rc_drop_mv mnc2_vds_mv mn2_vds_mv rs_drop_mv
    let value = drops[index]
    echo $name = $&value
    let index = index + 1
  end
else
  echo reference not running: an output is outside 1 uA to 50 uA or still moving at 40 us
  echo mnc2_vds_mv = 0
  echo mpa_vsd_mv = 0
end
.endc

.end
