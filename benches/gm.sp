shim-bias load transconductance bench
* ----------------------------------------------------------------------------
* gm.sp    Transconductance of devices biased by the outputs
* ----------------------------------------------------------------------------

.include spice/shim_bias.spice
.include benches/load.spice
.include benches/trim_bus.spice

* ============================================================================
* Supply and enable
* ============================================================================

vsup vramp 0   {vdd}
rsup vramp vdd 1
ren  vramp en  1k

* ============================================================================
* Reference and loads
* ============================================================================

* IOUT1 to IOUT3 and the regulated outputs drive the bench load. IOUT4
* drives a diode sized like the core's MN1, with the kit symbol's junction
* areas for one finger.
xdut vdd 0 en trim4 trim3 trim2 trim1 trim0 out1 out2 out3 out4 irc1 irc2
+ isnk1 isnk2 isnk3 isnk4 shim_bias
.include benches/regulated.spice
.include benches/sinks.spice

vm1 out1 load1 0
vm2 out2 load2 0
vm3 out3 load3 0
vm4 out4 load4 0

xload1 load1 0 shim_load
xload2 load2 0 shim_load
xload3 load3 0 shim_load
xmn1   load4 load4 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
cwire4 load4 0 0.2p

* ============================================================================
* Replicas and injection
* ============================================================================

* A diode's own drain follows its gate, so its small-signal current holds
* gds as well as gm. Each replica shares its diode's gate and has its drain
* held at the diode's DC voltage, so its current over the gate voltage is
* gm alone. The holds are set from the operating point. This is the gm seen
* at the terminals, which the model's series resistance puts about 0.4%
* below the gm that the model reports for the 2/1 device at tt.
vhold1 hold1 0 0.7
vhold4 hold4 0 0.7
xrep1  hold1 load1 0 0 sky130_fd_pr__nfet_01v8 w=2  l=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
xrep4  hold4 load4 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8  as=5.8  pd=40.58 ps=40.58

iinj1 0 load1 dc 0 ac 1u
iinj4 0 load4 dc 0 ac 1u

.control

* ============================================================================
* Operating point and drain holds
* ============================================================================

* A failed operating point would fall back to a transient one and could
* leave the loop at zero, so the outputs are checked. Results live in the
* const plot, because every analysis opens a new plot.
* vector(n) counts up from 0, so every slot is cleared to 0, which reads as
* failing until a result is set.
setplot const
let results = 0*vector(8)

op
let results[0] = (i(vm1) ge 1e-6) * (i(vm1) le 50e-6) * (i(vm2) ge 1e-6) * (i(vm2) le 50e-6)
+             * (i(vm3) ge 1e-6) * (i(vm3) le 50e-6) * (i(vm4) ge 1e-6) * (i(vm4) le 50e-6)
+             * (i(vmr1) ge 1e-6) * (i(vmr1) le 50e-6) * (i(vmr2) ge 1e-6) * (i(vmr2) le 50e-6)
let results[1] = v(load1)
let results[2] = v(load4)
let results[3] = i(vm1)
let results[4] = i(vm4)

let level = results[1]
alter vhold1 dc = $&level
let level = results[2]
alter vhold4 dc = $&level

* ============================================================================
* Replica bias
* ============================================================================

* Each replica must carry its diode's current within 0.5%, or its bias is
* not the loaded device's.
op
let results[5] = (abs(-i(vhold1)/results[3] - 1) lt 0.005) * (abs(-i(vhold4)/results[4] - 1) lt 0.005)

* ============================================================================
* Transconductance at 10 Hz
* ============================================================================

ac lin 1 10 10
let results[6] = real(-i(vhold1)/v(load1))
let results[7] = real(-i(vhold4)/v(load4))

* ============================================================================
* Figures
* ============================================================================

setplot const
if results[0] * results[5]
  let transconductance = results[6]*1e6
  echo load_gm_us = $&transconductance
  let transconductance = results[7]*1e6
  echo mn1_gm_us = $&transconductance
else
  echo reference not running at the operating point, or a replica is off its diode bias
  echo load_gm_us = 0
  echo mn1_gm_us = 0
end
.endc

.end
