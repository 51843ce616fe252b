shim-bias shutdown supply current bench
* ----------------------------------------------------------------------------
* shutdown.sp    Supply current with the enable pin low
* ----------------------------------------------------------------------------

.include spice/shim_bias.spice
.include benches/load.spice
.include benches/trim_bus.spice

.option method=gear klu

* The default gmin of 1 pS across the device junctions adds about 0.1 nA at
* 1.8 V, ten times the real leakage at 27 C, so it is lowered to 10 fS. At
* 1 fS the shut-down operating point does not converge at -40 C.
.option gmin=1e-14

* ============================================================================
* Supply and enable
* ============================================================================

* Enable follows the supply ramp and falls at 40 us with a 1 ns edge. The
* ammeter sits after rsup at the supply pin, which also feeds the start-up
* block. The sink loads hang on the same node, so their leakage into the
* shut-down sinks is counted too. The DC values hold the shut-down state for
* the operating point.
vsup  vramp   0       dc {vdd} pwl(0 0 5u {vdd})
rsup  vramp   vsupply 1
vmsup vsupply vdd     0
ven   venable 0       dc 0     pwl(0 0 5u {vdd} 40u {vdd} 40.001u 0)
ren   venable en      1k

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
save i(vm1) i(vm2) i(vm3) i(vm4) i(vmr1) i(vmr2) i(vms1) i(vms2) i(vms3) i(vms4) i(vmsup) v(vdd) v(xdut.pg) v(xdut.ng)

* Results live in the const plot, because the operating point below opens
* a new plot. vector(n) counts up from 0, so every slot is cleared to 0,
* which reads as failing until a result is set.
setplot const
let results = 0*vector(5)

tran 20n 140u 0 20n

* ============================================================================
* Running before shutdown
* ============================================================================

let ending = 40u
.include benches/settled.inc
let results[0] = running

* ============================================================================
* Shut-down state at the end of the transient
* ============================================================================

* 100 us after the edge the output nodes are still discharging, and the
* supply current is still a few percent above its settled value when hot
* and many times above it at 27 C. The transient therefore only shows that
* the part reaches the shut-down state, with PG at VDD and NG at VSS.
let gate   = -1
let sense  = -1
let supply = -1
let late   = -1
meas tran gate   avg v(xdut.pg) from=130u to=140u
meas tran sense  avg v(xdut.ng) from=130u to=140u
meas tran supply avg v(vdd)     from=130u to=140u
meas tran late   avg i(vmsup)   from=130u to=140u
let results[1] = (supply - gate lt 0.02) * (sense lt 0.02)
let results[2] = late

* ============================================================================
* Settled supply current
* ============================================================================

* The operating point uses the DC values of the sources, which hold the
* enable pin low. It must be the same shut-down state, with every output
* below 1 uA.
op
let results[3] = (v(vdd) - v(xdut.pg) lt 0.02) * (v(xdut.ng) lt 0.02)
+              * (abs(i(vm1)) lt 1e-6) * (abs(i(vm2)) lt 1e-6) * (abs(i(vm3)) lt 1e-6) * (abs(i(vm4)) lt 1e-6)
+              * (abs(i(vmr1)) lt 1e-6) * (abs(i(vmr2)) lt 1e-6)
+              * (abs(i(vms1)) lt 1e-6) * (abs(i(vms2)) lt 1e-6) * (abs(i(vms3)) lt 1e-6) * (abs(i(vms4)) lt 1e-6)
let results[4] = i(vmsup)

* ============================================================================
* Figures
* ============================================================================

setplot const
let tail    = results[2]*1e9
let current = results[4]*1e9
echo supply current 100 us after shutdown: $&tail nA
if results[0] * results[1] * results[3]
  echo off_supply_na = $&current
else
  if results[0]
    echo shut-down state not reached: PG is not at VDD, NG is not at VSS or an output carries 1 uA
  else
    echo reference not running before shutdown: an output is outside 1 uA to 50 uA or still moving at 40 us
  end
  echo off_supply_na = 1e6
end
.endc

.end
