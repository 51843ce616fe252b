shim-bias core trim step bench
* ----------------------------------------------------------------------------
* core_trim.sp    Core current and step at every trim code
* ----------------------------------------------------------------------------

* ============================================================================
* Supply and trim pins
* ============================================================================

.param code = 0

vsup   vdd   0     {vdd}
vtrim4 trim4 0     {vdd*(floor(code/16) - 2*floor(code/32))}
vtrim3 trim3 0     {vdd*(floor(code/8) - 2*floor(code/16))}
vtrim2 trim2 0     {vdd*(floor(code/4) - 2*floor(code/8))}
vtrim1 trim1 0     {vdd*(floor(code/2) - 2*floor(code/4))}
vtrim0 trim0 0     {vdd*(floor(code) - 2*floor(code/2))}

* ============================================================================
* Core closed by a PMOS mirror
* ============================================================================

* Long kit devices keep the copy error small, and the ammeters sit on the
* drain side so that the mirror gate stays on PC.
xmpa   pa    pc    vdd   vdd   sky130_fd_pr__pfet_01v8 L=4 W=40 nf=2
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xmpb   pb    pc    vdd   vdd   sky130_fd_pr__pfet_01v8 L=4 W=40 nf=2
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
vma    pa    pc    0
vmb    pb    nc    0

xdut 0 ng nc pc trim0 trim1 trim2 trim3 trim4 shim_core

* The zero-current state is also a solution, so every operating point starts
* from the running one.
.nodeset v(ng)=0.6 v(nc)=0.75 v(pc)=0.6

.control
let current = 0*vector(32)
let branch  = 0*vector(32)

* ============================================================================
* Code sweep
* ============================================================================

* Each plot is destroyed after it is read, so an operating point that fails
* leaves zero in its slot rather than the previous code's current.
let code = 0
while code lt 32
  alterparam code = $&code
  reset
  op
  let current[code] = i(vma)
  let branch[code]  = i(vmb)
  destroy all
  let code = code + 1
end

* ============================================================================
* Figures
* ============================================================================

let working = 1
let code = 0
while code lt 32
  let low  = min(current[code], branch[code])
  let high = max(current[code], branch[code])
  if (low lt 1e-6) or (high gt 50e-6)
    let working = 0
  end
  let code = code + 1
end

if working
  let code = 0
  while code lt 31
    let step = (current[code + 1]/current[code] - 1)*100
    if code lt 22
      echo step_pct = $&step
    else
      echo top_step_pct = $&step
    end
    let code = code + 1
  end
  let ua = current[0]*1e6
  echo current_code0_ua = $&ua
  let ua = current[16]*1e6
  echo current_code16_ua = $&ua
  let ua = current[31]*1e6
  echo current_code31_ua = $&ua
else
  echo core not running: a branch is outside 1 uA to 50 uA at some code
  echo step_pct = 100
  echo top_step_pct = 100
  echo current_code0_ua = 0
  echo current_code16_ua = 0
  echo current_code31_ua = 0
end
.endc

.end
