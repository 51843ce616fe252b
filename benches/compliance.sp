shim-bias compliance bench
* ----------------------------------------------------------------------------
* compliance.sp    Output current against output voltage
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
* Output staircases
* ============================================================================

* Each swept pin follows the supply ramp up to VDD/2 and holds there until
* the reference has settled at 40 us. It then steps across its window in
* eight equal steps of 4 us each, the sources from 0.2 V to VDD - 0.6 V and
* the sinks from 0.35 V to VDD - 0.2 V. Steps are used instead of a ramp
* because the displacement current of a slow ramp on the output capacitance
* would be read as output current.
.param vlow      = 0.2
.param vstep     = {(vdd - 0.8)/8}
.param vsinklow  = 0.35
.param vsinkstep = {(vdd - 0.55)/8}

vsweep sweep 0 pwl(0      0
+                  5u     {vdd/2}
+                  40u    {vdd/2}
+                  40.1u  {vlow}
+                  44u    {vlow}
+                  44.1u  {vlow + 1*vstep}
+                  48u    {vlow + 1*vstep}
+                  48.1u  {vlow + 2*vstep}
+                  52u    {vlow + 2*vstep}
+                  52.1u  {vlow + 3*vstep}
+                  56u    {vlow + 3*vstep}
+                  56.1u  {vlow + 4*vstep}
+                  60u    {vlow + 4*vstep}
+                  60.1u  {vlow + 5*vstep}
+                  64u    {vlow + 5*vstep}
+                  64.1u  {vlow + 6*vstep}
+                  68u    {vlow + 6*vstep}
+                  68.1u  {vlow + 7*vstep}
+                  72u    {vlow + 7*vstep}
+                  72.1u  {vlow + 8*vstep}
+                  76u    {vlow + 8*vstep})

vsinksweep sinksweep 0 pwl(0      0
+                          5u     {vdd/2}
+                          40u    {vdd/2}
+                          40.1u  {vsinklow}
+                          44u    {vsinklow}
+                          44.1u  {vsinklow + 1*vsinkstep}
+                          48u    {vsinklow + 1*vsinkstep}
+                          48.1u  {vsinklow + 2*vsinkstep}
+                          52u    {vsinklow + 2*vsinkstep}
+                          52.1u  {vsinklow + 3*vsinkstep}
+                          56u    {vsinklow + 3*vsinkstep}
+                          56.1u  {vsinklow + 4*vsinkstep}
+                          60u    {vsinklow + 4*vsinkstep}
+                          60.1u  {vsinklow + 5*vsinkstep}
+                          64u    {vsinklow + 5*vsinkstep}
+                          64.1u  {vsinklow + 6*vsinkstep}
+                          68u    {vsinklow + 6*vsinkstep}
+                          68.1u  {vsinklow + 7*vsinkstep}
+                          72u    {vsinklow + 7*vsinkstep}
+                          72.1u  {vsinklow + 8*vsinkstep}
+                          76u    {vsinklow + 8*vsinkstep})

* ============================================================================
* Six references, each with outputs swept
* ============================================================================

* Copy N has its output N on the source staircase and the others on loads,
* so every output is swept in turn within one transient. Copies 5 and 6
* sweep the regulated outputs. Copies 1 to 4 also sweep sink N on the sink
* staircase, which saves four more copies.
xdut1 vdd 0 en trim4 trim3 trim2 trim1 trim0 out1    load1b  load1c  load1d  load1e  load1f
+ snk1    load1h  load1i  load1j shim_bias
xdut2 vdd 0 en trim4 trim3 trim2 trim1 trim0 load2a  out2    load2c  load2d  load2e  load2f
+ load2g  snk2    load2i  load2j shim_bias
xdut3 vdd 0 en trim4 trim3 trim2 trim1 trim0 load3a  load3b  out3    load3d  load3e  load3f
+ load3g  load3h  snk3    load3j shim_bias
xdut4 vdd 0 en trim4 trim3 trim2 trim1 trim0 load4a  load4b  load4c  out4    load4e  load4f
+ load4g  load4h  load4i  snk4   shim_bias
xdut5 vdd 0 en trim4 trim3 trim2 trim1 trim0 load5a  load5b  load5c  load5d  irc1    load5f
+ load5g  load5h  load5i  load5j shim_bias
xdut6 vdd 0 en trim4 trim3 trim2 trim1 trim0 load6a  load6b  load6c  load6d  load6e  irc2
+ load6g  load6h  load6i  load6j shim_bias

vm1  out1 sweep     0
vm2  out2 sweep     0
vm3  out3 sweep     0
vm4  out4 sweep     0
vmr1 irc1 sweep     0
vmr2 irc2 sweep     0
vms1 sinksweep snk1 0
vms2 sinksweep snk2 0
vms3 sinksweep snk3 0
vms4 sinksweep snk4 0

xload1b  load1b 0 shim_load
xload1c  load1c 0 shim_load
xload1d  load1d 0 shim_load
xload1e  load1e 0 shim_load
xload1f  load1f 0 shim_load
xload2a  load2a 0 shim_load
xload2c  load2c 0 shim_load
xload2d  load2d 0 shim_load
xload2e  load2e 0 shim_load
xload2f  load2f 0 shim_load
xload3a  load3a 0 shim_load
xload3b  load3b 0 shim_load
xload3d  load3d 0 shim_load
xload3e  load3e 0 shim_load
xload3f  load3f 0 shim_load
xload4a  load4a 0 shim_load
xload4b  load4b 0 shim_load
xload4c  load4c 0 shim_load
xload4e  load4e 0 shim_load
xload4f  load4f 0 shim_load
xload5a  load5a 0 shim_load
xload5b  load5b 0 shim_load
xload5c  load5c 0 shim_load
xload5d  load5d 0 shim_load
xload5f  load5f 0 shim_load
xload6a  load6a 0 shim_load
xload6b  load6b 0 shim_load
xload6c  load6c 0 shim_load
xload6d  load6d 0 shim_load
xload6e  load6e 0 shim_load

xload1h  vdd load1h shim_sink_load
xload1i  vdd load1i shim_sink_load
xload1j  vdd load1j shim_sink_load
xload2g  vdd load2g shim_sink_load
xload2i  vdd load2i shim_sink_load
xload2j  vdd load2j shim_sink_load
xload3g  vdd load3g shim_sink_load
xload3h  vdd load3h shim_sink_load
xload3j  vdd load3j shim_sink_load
xload4g  vdd load4g shim_sink_load
xload4h  vdd load4h shim_sink_load
xload4i  vdd load4i shim_sink_load
xload5g  vdd load5g shim_sink_load
xload5h  vdd load5h shim_sink_load
xload5i  vdd load5i shim_sink_load
xload5j  vdd load5j shim_sink_load
xload6g  vdd load6g shim_sink_load
xload6h  vdd load6h shim_sink_load
xload6i  vdd load6i shim_sink_load
xload6j  vdd load6j shim_sink_load

.control
set meters = ( vm1 vm2 vm3 vm4 vmr1 vmr2 vms1 vms2 vms3 vms4 )
save i(vm1) i(vm2) i(vm3) i(vm4) i(vmr1) i(vmr2) i(vms1) i(vms2) i(vms3) i(vms4)
tran 20n 76u 0 100n

* ============================================================================
* Running check at VDD/2
* ============================================================================

let ending = 40u
.include benches/settled.inc
let centre = final

* ============================================================================
* Deviation from the VDD/2 value
* ============================================================================

* Each step is read over 0.9 us, ending 0.1 us before the next step.
let deviation = vector(count)
let index     = 0
foreach meter $meters
  let worst = 0
  let step  = 0
  while step < 9
    let start = 43u + step*4u
    let stop  = start + 0.9u
    let level = -1
    meas tran level avg i($meter) from=$&start to=$&stop
    let worst = max(worst, abs(level - centre[index]))
    let step  = step + 1
  end
  let deviation[index] = worst/centre[index]*100
  let index = index + 1
end

* ============================================================================
* Figures
* ============================================================================

if running
  let index = 0
  while index < count
    let percent = deviation[index]
    echo deviation_pct = $&percent
    let index = index + 1
  end
else
  echo reference not running: an output is outside 1 uA to 50 uA or still moving at 40 us
  echo deviation_pct = 100
end
.endc

.end
