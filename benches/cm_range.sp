leeshift cm_range: input common mode from VSS to VDD at vid = +50 and -50 mV, DC sweeps and a stepped transient
.include benches/macro_fixture.inc
Xdut vdd_pin 0 inp inn ref out pd leeshift

* The DC value serves the sweeps, the ramp the transient
Vsup vdd_src 0 DC {vdd} PWL(0 0 1u {vdd})
Rsup vdd_src vdd_feed 1
Vpd pd_src 0 0

* COMMON MODE, with half the differential input on each side of it
Vcm cm 0 DC {vdd/2} PWL(0 {vdd/2} 1 {vdd/2})
Vhalf_p inp_src cm DC 25m
Vhalf_n cm inn_src DC 25m

* Levels are steps of VDD/cm_steps. The transient holds each for cm_hold after a cm_edge ramp.
.param cm_steps=40 cm_hold=20u cm_edge=1u cm_start=30u
.csparam vdd={vdd} cm_steps={cm_steps} cm_hold={cm_hold} cm_edge={cm_edge} cm_start={cm_start}

.save v(out) v(ref) i(vamm) v(cm) v(inp_src) v(inn_src)

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* SCHEDULE from VDD/2 down to VSS, up to VDD and back to VDD/2
let half = floor(cm_steps/2)
let count = 2*cm_steps + 1
let levels = vector(count)
let index = 0
while index < count
  if index <= half
    let levels[index] = half - index
  else
    if index <= half + cm_steps
      let levels[index] = index - half
    else
      let levels[index] = 2*cm_steps + half - index
    end
  end
  let index = index + 1
end
let levels = levels*vdd/cm_steps
let points = vector(4*count)
let index = 0
while index < count
  let hold_end = cm_start + index*(cm_edge + cm_hold)
  let points[4*index] = hold_end - cm_hold
  let points[4*index + 1] = levels[index]
  let points[4*index + 2] = hold_end
  let points[4*index + 3] = levels[index]
  let index = index + 1
end
let points[0] = 0
let stop = hold_end
alter @vcm[pwl] = points

* RUNS at vid = +50 mV, then -50 mV
let step = vdd/cm_steps
let centre = half*step
let step_down = -step
foreach sign pos neg
  * DC sweeps outward from VDD/2. wrdata writes the scale first and the reader wants it to rise,
  * so a point count replaces the swept source, which falls in the sweep down.
  dc vcm $&centre 0 $&step_down
  let point = vector(length(v(out))) + 1
  let vcm = v(cm)
  let vid = v(inp_src) - v(inn_src)
  let out = v(out)
  let ref = v(ref)
  let idd = i(vamm)
  setscale point
  wrdata cm_dc_down_{$sign}.dat vcm vid out ref idd

  dc vcm $&centre $&vdd $&step
  let point = vector(length(v(out))) + 1
  let vcm = v(cm)
  let vid = v(inp_src) - v(inn_src)
  let out = v(out)
  let ref = v(ref)
  let idd = i(vamm)
  setscale point
  wrdata cm_dc_up_{$sign}.dat vcm vid out ref idd

  tran 50n $&stop 0 100n
  let vcm = v(cm)
  let vid = v(inp_src) - v(inn_src)
  let out = v(out)
  let ref = v(ref)
  let idd = i(vamm)
  wrdata cm_tran_{$sign}.dat vcm vid out ref idd

  * The second pass runs at vid = -50 mV
  alter vhalf_p dc = -25m
  alter vhalf_n dc = -25m
end
.endc
.end
