* saoffset: sense amplifier input offset, bisection on the data line difference
.param common={vdd-50m}
.csparam common={common}

* supply
vdd_bench vdd 0 {vdd}

* data line pair through the selected column of the mux
* Ideal sources stand in for the bitlines, and 20 fF on each data line for the
* bitline and wire seen through the mux. The common level sits 50 mV below
* vdd, as after a read, so neither input rises above the supply over the
* +-100 mV search, which spans more than five sigma of offset.
vbl bl 0 dc {common}
vblb blb 0 dc {common}
xmux bl blb vdd vdd sel0 sel0_b sel1 sel1_b dl dlb vdd 0 hc_colmux
vsel0 sel0 0 {vdd}
vsel0_b sel0_b 0 0
vsel1 sel1 0 0
vsel1_b sel1_b 0 {vdd}
xwrite 0 0 dl dlb vdd 0 hc_writedrv
xcdl dl 0 cparasitic c=20f
xcdlb dlb 0 cparasitic c=20f

* sense amplifier and its output latch
xsense dl dlb sense_en 0 q q_b vdd 0 vdd hc_senseamp
xlatch q q_b sense_en dout vdd 0 hc_outlatch
xcdout dout 0 cparasitic c=10f

* sense enable with the macro's edge
* sense_en cuts the isolation devices off on the edge that turns the tail on,
* so the bench gives it the 10% to 90% rise of xsram.sense_eni at ss, 127.0 ps
* (sense_en_rise_ps of the access bench at ss, 100 C), as a ramp from 0 to 100%.
.param sense_rise=127.0p
vsense_en sense_en 0 pwl(0 0 0.2n 0 {0.2n+sense_rise/0.8} {vdd})

.control
set wr_singlescale
set wr_vecnames
save v(q) v(q_b) v(sense_en)

* bisection
* The pair is moved with alter on the sources, which keeps the mismatch
* sample. Trials 0 and 1 are the ends of the search, and each later trial
* halves the bracket. Every trial writes saoffset_N.dat with its difference.
* The search state is kept in the const plot, because every tran opens a new
* plot and the vectors of the last one drop out of reach. Comparisons use gt,
* because > in a control line redirects the output.
setplot const
let low = -100m
let high = 100m
let trials = 12
let trial = 0
while trial lt trials
  if trial eq 0
    let diff = low
  else
    if trial eq 1
      let diff = high
    else
      let diff = (low + high) / 2
    end
  end
  alter vbl dc = common + diff / 2
  alter vblb dc = common - diff / 2
  tran 2p 1n
  let difference = 0 * time + diff
  wrdata saoffset_{$&trial}.dat v(q) v(q_b) v(sense_en) difference
  let last = length(time) - 1
  let resolved_high = v(q)[last] gt v(q_b)[last]
  set resolved_high = $&resolved_high
  setplot const
  if trial gt 1
    if $resolved_high
      let high = diff
    else
      let low = diff
    end
  end
  let trial = trial + 1
end
.endc
.end
