* loop gain of A1 and A2 in the macro by double injection at each output
* Open-loop gain is the loop gain at 10 Hz over the feedback factor (0.9 for A1, 0.1 for A2).
.control
* A1, voltage then current injection
alter @vi1[acmag]=1
ac dec 20 10 1g
let tv = -v(a1x)/v(v1)
alter @vi1[acmag]=0
alter @ii1[acmag]=1
ac dec 20 10 1g
let ti = i(vm1)/i(vi1)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = vdb(t)
let tph = cph(t)*180/pi
meas ac fc_a1_hz when tdb=0
meas ac ph_a1 find tph at=fc_a1_hz
meas ac t10_a1_db find tdb at=10
let pm_a1_deg = 180 + ph_a1
let a1_open_db = t10_a1_db - 20*log10(0.9)
print pm_a1_deg a1_open_db
alter @ii1[acmag]=0

* A2
alter @vi2[acmag]=1
ac dec 20 10 1g
let tv = -v(a2x)/v(out)
alter @vi2[acmag]=0
alter @ii2[acmag]=1
ac dec 20 10 1g
let ti = i(vm2)/i(vi2)
let t = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let tdb = vdb(t)
let tph = cph(t)*180/pi
meas ac fc_a2_hz when tdb=0
meas ac ph_a2 find tph at=fc_a2_hz
meas ac t10_a2_db find tdb at=10
let pm_a2_deg = 180 + ph_a2
let a2_open_db = t10_a2_db - 20*log10(0.1)
print pm_a2_deg a2_open_db
op
let idd_ua = -i(vdd)*1e6
let gm3_a2_ms = @m.xa2.xm11.msky130_fd_pr__nfet_01v8_lvt[gm]*4e3
let out_v = v(out)
print idd_ua gm3_a2_ms out_v
.endc
.end
