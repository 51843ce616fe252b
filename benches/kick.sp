shim-bias start-up kick bench
* ----------------------------------------------------------------------------
* kick.sp    Kick current of the start-up block, core off
* ----------------------------------------------------------------------------

.option method=gear

* ============================================================================
* Supply and enable
* ============================================================================

vsup vramp 0   pwl(0 0 5u {vdd})
rsup vramp vdd 1
ren  vramp en  1k

* ============================================================================
* Core held off
* ============================================================================

* NG at VSS is a core at zero current. PG stands 0.7 V below the supply,
* where no mirror device conducts at any corner, so MPS stays off and the
* kick is held on. Nearer 1 V the mirror conducts at ff_hot and the sense
* rightly releases the kick.
vng ng 0 0
vpg pg 0 pwl(0 0 5u {vdd - 0.7})

xdut vdd 0 en pg ng shim_startup

.control
save i(vpg) v(vdd) v(xdut.k)
tran 10n 30u 0 10n

* ============================================================================
* Figures
* ============================================================================

* Only MNR, with half of the chain's 0.1 uA, holds S low against MPS, so
* every reading is taken over the last 2 us of a 30 us run.
let sink      = 1
let kick_gate = -1
let supply    = 1e6
meas tran sink      avg i(vpg)    from=28u to=30u
meas tran kick_gate avg v(xdut.k) from=28u to=30u
meas tran supply    avg v(vdd)    from=28u to=30u
let kick_current = -sink*1e6

* MNK is judged only with K within 0.1 V of VDD, so a lower K refuses the
* figure.
if kick_gate gt supply - 0.1
  echo kick_ua = $&kick_current
else
  echo kick node not raised: K is more than 0.1 V below VDD at 30 us
  echo kick_ua = 0
end
.endc

.end
