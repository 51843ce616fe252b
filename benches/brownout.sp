shim-bias brown-out bench
* ----------------------------------------------------------------------------
* brownout.sp    Recovery from a supply dip
* ----------------------------------------------------------------------------

.include spice/shim_bias.spice
.include benches/load.spice
.include benches/trim_bus.spice

.option method=gear klu

* ============================================================================
* Supply with every dip in turn
* ============================================================================

* The supply ramps up and runs until 40 us. Then every 61 us it falls to the
* next dip level in 0.5 us, stays there for 20 us and returns in 0.5 us,
* which leaves 40 us to recover before the next dip, as a run of one dip
* would. Recovery is slowest where a dip leaves the core just above the
* current at which the kick is released (near 1.05 V to 1.1 V at ss_cold
* and sf_cold), so the depths are denser there. Enable and the trim bus
* follow the supply, as pins tied to it would.
vsup vramp 0 pwl(0 0 5u {vdd}
+    40u {vdd}  40.5u 0     60.5u 0       61u {vdd}
+   101u {vdd} 101.5u 0.3  121.5u 0.3    122u {vdd}
+   162u {vdd} 162.5u 0.6  182.5u 0.6    183u {vdd}
+   223u {vdd} 223.5u 0.8  243.5u 0.8    244u {vdd}
+   284u {vdd} 284.5u 0.9  304.5u 0.9    305u {vdd}
+   345u {vdd} 345.5u 0.95 365.5u 0.95   366u {vdd}
+   406u {vdd} 406.5u 1.0  426.5u 1.0    427u {vdd}
+   467u {vdd} 467.5u 1.05 487.5u 1.05   488u {vdd}
+   528u {vdd} 528.5u 1.07 548.5u 1.07   549u {vdd}
+   589u {vdd} 589.5u 1.1  609.5u 1.1    610u {vdd}
+   650u {vdd} 650.5u 1.15 670.5u 1.15   671u {vdd}
+   711u {vdd} 711.5u 1.2  731.5u 1.2    732u {vdd}
+   772u {vdd} 772.5u 1.3  792.5u 1.3    793u {vdd}
+   833u {vdd} 833.5u 1.4  853.5u 1.4    854u {vdd}
+   894u {vdd} 894.5u 1.5  914.5u 1.5    915u {vdd})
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
save i(vm1) i(vm2) i(vm3) i(vm4) i(vmr1) i(vmr2) i(vms1) i(vms2) i(vms3) i(vms4)
tran 20n 955u 0 20n

* ============================================================================
* Recovery from each dip
* ============================================================================

* Each dip is judged between its own start and the next: the reference
* must run before it and after recovery, and t90 counts from the supply's
* return. The levels of the loop name the dips of the supply above, in the
* same order, and must change with them.
let start       = 40u
let worst       = 0
let worst_dip   = -1
let all_running = 1
foreach dip 0 0.3 0.6 0.8 0.9 0.95 1.0 1.05 1.07 1.1 1.15 1.2 1.3 1.4 1.5
  let ending = start
  .include benches/settled.inc
  let running_before = running

  let ending = start + 61u
  .include benches/settled.inc
  let edge = start + 21u
  .include benches/rise.inc

  let all_running = all_running * running_before * running
  echo dip $dip V: recovery $&t90 us, running before $&running_before and after $&running
  if t90 gt worst
    let worst     = t90
    let worst_dip = $dip
  end
  let start = start + 61u
end

* ============================================================================
* Figures
* ============================================================================

if all_running
  echo recovery_us = $&worst
  echo worst_dip_v = $&worst_dip
else
  echo reference not running before a dip or after its recovery
  echo recovery_us = 40
  echo worst_dip_v = -1
end
.endc

.end
