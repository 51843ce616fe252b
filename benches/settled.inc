* ----------------------------------------------------------------------------
* settled.inc    Running check of the outputs
* ----------------------------------------------------------------------------

* Included inside a .control block after a transient. It reads "ending",
* the end of the window in seconds, and the list "meters" of output
* ammeters, and sets "final" to each output averaged over the last 2 us.
* "running" is 1 only when each output lies between 1 uA and 50 uA and
* moved less than 0.2% over the last 5 us.
*
* The window must refuse a core that rests at zero, which leaks far below
* 1 uA, and accept every point the reference really runs at. Over codes 0
* to 31, the five corners and -40 C to 105 C those span about 4.8 uA (code 0,
* sf_cold, -40 C) to 26 uA (code 31, fs_hot, 105 C), so the bounds leave a
* factor of about 5 below and 2 above for parasitics and crossings. The
* upper bound still refuses a core that runs away, for example with RS
* shorted.
let count = 0
foreach meter $meters
  let count = count + 1
end

let final   = vector(count)
let running = 1
let index   = 0
let average = ending - 2u
let settle  = ending - 5u
foreach meter $meters
  let late = -1
  let high = 1
  let low  = -1
  meas tran late avg i($meter) from=$&average to=$&ending
  meas tran high max i($meter) from=$&settle to=$&ending
  meas tran low  min i($meter) from=$&settle to=$&ending
  let final[index] = late
  let running = running * (late ge 1e-6) * (late le 50e-6) * ((high - low) lt 0.002*late)
  let index = index + 1
end
