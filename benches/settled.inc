* ----------------------------------------------------------------------------
* settled.inc    Running check of the four outputs
* ----------------------------------------------------------------------------

* Included inside a .control block after a transient. It reads "ending",
* the end of the window in seconds, and sets "final" to the four outputs
* averaged over the last 2 us. "running" is 1 only when each output lies
* between 5 uA and 15 uA and moved less than 0.2% over the last 5 us, so a
* core that rests near zero can never print a passing figure.
let final   = vector(4)
let running = 1
let index   = 0
let average = ending - 2u
let settle  = ending - 5u
foreach meter vm1 vm2 vm3 vm4
  let late = -1
  let high = 1
  let low  = -1
  meas tran late avg i($meter) from=$&average to=$&ending
  meas tran high max i($meter) from=$&settle to=$&ending
  meas tran low  min i($meter) from=$&settle to=$&ending
  let final[index] = late
  let running = running * (late ge 5e-6) * (late le 15e-6) * ((high - low) lt 0.002*late)
  let index = index + 1
end
