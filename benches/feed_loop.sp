* feed_loop : loop gain of the collector feed regulator

.include ../cells/lna_top.spice
.include harness.spice

.options reltol=1e-4

* ------------------------------------------------------------------------------
* Supply, reference and enable
* ------------------------------------------------------------------------------
vsup   sup    0     {vdd}
xgrid  sup    vdd   bench_grid
xiref  iref   vdd   0     bench_iref
ven    drive  0     {vdd}
xen    en     drive 0     bench_enable

* ------------------------------------------------------------------------------
* Terminations
* ------------------------------------------------------------------------------
rsrc   rfin   0     50
rdet   rfout  0     100
cdet   rfout  0     10f

* ------------------------------------------------------------------------------
* Loop break at the sense input
* ------------------------------------------------------------------------------
* The macro is simulated whole, with its match cells, straps and supply grid
* as the regulator's load.  The inductor closes the loop at DC and opens it at
* every analysis frequency, and the capacitor drives the sense input, a MOS
* gate, from the test source.
xdut   rfin   rfout vdd   0     iref  en    vcc   vs    lna_top_open
lbreak vcc    vs    1k
cbreak vs     ntest 1k
vtest  ntest  0     dc 0 ac 1

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* The margin is the least over every falling crossing of unity gain up to
* 300 GHz, because the match cells' resonances could cross it again.
.save v(vcc) v(vs)

.control
ac dec 50 1e3 300e9
let loop     = -v(vcc)/v(vs)
let loop_db  = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac loop_dc_db find loop_db at=1e3
meas ac unity_hz when loop_db=0 fall=1

let points = length(loop_db)
let index = 1
let crossings = 0
let phase_margin_deg = 360
while index < points
  if loop_db[index - 1] >= 0 & loop_db[index] < 0
    let share = loop_db[index - 1]/(loop_db[index - 1] - loop_db[index])
    let phase = loop_deg[index - 1] + share*(loop_deg[index] - loop_deg[index - 1])
    let margin = 180 + phase
    if margin < phase_margin_deg
      let phase_margin_deg = margin
    end
    let crossings = crossings + 1
  end
  let index = index + 1
end
if crossings = 0
  echo Error: the loop gain never falls through unity
end
print crossings phase_margin_deg
.endc

.end
