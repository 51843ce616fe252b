* ----------------------------------------------------------------------------
* overshoot.inc    Peak and settling of the outputs
* ----------------------------------------------------------------------------

* Included inside a .control block after settled.inc. It watches the
* outputs from "edge" up to settled.inc's "ending", and sets "peak", the
* largest ratio of an output to its final value in that window, and
* "settling", the time in us from the edge to the last sample outside 1% of
* final on any output.
let peak     = 0
let settling = 0
let index    = 0
foreach meter $meters
  let after    = (time ge edge)*(time le ending)
  let ratio    = i($meter)*after/final[index]
  let peak     = max(peak, vecmax(ratio))
  let outside  = after*(abs(i($meter) - final[index]) gt 0.01*final[index])
  let settling = max(settling, (vecmax(time*outside) - edge)*1e6)
  let index    = index + 1
end
