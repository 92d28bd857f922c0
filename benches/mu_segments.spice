* ==============================================================================
* mu_segments.spice : least mu with the line loss rescaled per segment
* ==============================================================================

* Included after a .control block that measured mu_min_q140 in its sp plot.
* A fixed R for Q = 15 at 140 GHz gives a Q near 2 at 20 GHz, which damps the
* networks far below the band.  Each segment sets R for Q = 15 at its lower
* edge, so Q is 15 or more everywhere in it, and mu_min is the least of all
* segments and of the 140 GHz sweep.

.control
set first = $curplot
setplot const
let worst = {$first}.mu_min_q140

let edges = vector(6)
let edges[0] = 1e9
let edges[1] = 4e9
let edges[2] = 12e9
let edges[3] = 35e9
let edges[4] = 100e9
let edges[5] = 300e9
let segment = 0
while segment < 5
  let low = edges[segment]
  let high = edges[segment + 1]
  alterparam fq = $&low
  reset
  sp lin 50 $&low $&high
  .include measure/mu.spice
  let least = minimum(mu)
  set this = $curplot
  setplot const
  let candidate = {$this}.least
  if candidate < worst
    let worst = candidate
  end
  let segment = segment + 1
end
let mu_min = worst
print mu_min
.endc
