shim_rcbank copy error bench
* ----------------------------------------------------------------------------
* rcbank.sp    Copy error of the regulated bank
* ----------------------------------------------------------------------------

* ============================================================================
* Supply and block
* ============================================================================

vsup   vsupply 0       {vdd}
rsup   vsupply vdd     1

xdut   vdd 0 vdd pg pc pd ng nc irc1 irc2 shim_rcbank

* ============================================================================
* Input branch
* ============================================================================

* A copy of the cascode mirror's input side, drawn as the bank draws its
* copies: MPA as twenty fingers of 18/6, MPCA as ten of 12/0.5, and RC
* from PG to PC. The sink forces PC, and PD is the drain of MPA.
xmpa0  pd  pg  vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=6 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmpa1  pd  pg  vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=6 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmpa2  pd  pg  vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=6 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmpa3  pd  pg  vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=6 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmpa4  pd  pg  vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=6 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmpa5  pd  pg  vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=6 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmpa6  pd  pg  vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=6 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmpa7  pd  pg  vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=6 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmpa8  pd  pg  vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=6 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmpa9  pd  pg  vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=6 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmpa10 pd  pg  vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=6 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmpa11 pd  pg  vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=6 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmpa12 pd  pg  vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=6 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmpa13 pd  pg  vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=6 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmpa14 pd  pg  vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=6 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmpa15 pd  pg  vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=6 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmpa16 pd  pg  vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=6 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmpa17 pd  pg  vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=6 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmpa18 pd  pg  vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=6 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmpa19 pd  pg  vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=6 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmpca0 pg  pc  pd  pd  sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpca1 pg  pc  pd  pd  sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpca2 pg  pc  pd  pd  sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpca3 pg  pc  pd  pd  sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpca4 pg  pc  pd  pd  sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpca5 pg  pc  pd  pd  sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpca6 pg  pc  pd  pd  sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpca7 pg  pc  pd  pd  sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpca8 pg  pc  pd  pd  sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpca9 pg  pc  pd  pd  sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrc1   pg  rc1 vdd sky130_fd_pr__res_high_po_0p69 l=7.36
xrc2   rc1 rc2 vdd sky130_fd_pr__res_high_po_0p69 l=7.36
xrc3   rc2 pc  vdd sky130_fd_pr__res_high_po_0p69 l=7.36

vmin   pc      sink    0
iin    sink    0       10u

* ============================================================================
* NMOS bias
* ============================================================================

* The core's second branch: 10 uA through RN into the diode MN1, so NG and
* NC sit where the core puts them.
ifeed  vdd     nc      10u
xrn1   nc  rnm 0 sky130_fd_pr__res_high_po_0p69 l=15.5
xrn2   rnm ng  0 sky130_fd_pr__res_high_po_0p69 l=15.5
xmn1   ng  ng  0   0   sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ============================================================================
* Outputs held at VDD/2
* ============================================================================

vmr1   irc1    mid     0
vmr2   irc2    mid     0
vmid   mid     0       {vdd/2}

.control
save i(vmin) i(vmr1) i(vmr2) v(pc)
op

* ============================================================================
* Figures
* ============================================================================

* A branch outside 1 uA to 50 uA, or PC below ground, is a circuit that
* does not run, and its error is refused.
let input   = i(vmin)
let first   = i(vmr1)
let second  = i(vmr2)
let running = (input ge 1e-6) * (input le 50e-6) * (v(pc) gt 0)
let running = running * (first ge 1e-6) * (first le 50e-6) * (second ge 1e-6) * (second le 50e-6)

if running
  let error = max(abs(first/input - 1), abs(second/input - 1))*100
  echo copy_error_pct = $&error
else
  echo bank not running: a branch is outside 1 uA to 50 uA or PC is below ground
  echo copy_error_pct = 100
end
.endc

.end
