* ----------------------------------------------------------------------------
* rise.inc    Time to 90% of final on the outputs
* ----------------------------------------------------------------------------

* Included inside a .control block after settled.inc. It reads "edge", the
* time of the supply ramp's end or of the enable edge, and sets "t90" in us,
* looking no later than settled.inc's "ending". Each output is timed at the
* first sample above 90% of its final value that follows its last sample
* below it, so a dip after a first rise still counts. An output that is
* already above 90% at the edge counts from the edge.
let reached = edge
let index   = 0
let inside  = time le ending
foreach meter $meters
  let above    = i($meter) ge 0.9*final[index]
  let below    = max(vecmax(time*(1 - above)*inside), edge)
  let crossing = vecmin(time + 1*(1 - above) + 1*(time le below) + 1*(1 - inside))
  let reached  = max(reached, crossing)
  let index    = index + 1
end
let t90 = (reached - edge)*1e6
