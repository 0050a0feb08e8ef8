* operating point of both op-amps in the macro from a transient, with the saturation margin vds - vdsat of every biased device
.control
save v(out) v(v1) v(xa1.n1) v(xa2.n1) v(xa1.tail1) v(xa2.tail1) v(xa2.tail3) i(vdd)
save @m.xa1.xmb0.msky130_fd_pr__nfet_01v8[vds] @m.xa1.xmb0.msky130_fd_pr__nfet_01v8[vdsat] @m.xa1.xmb0.msky130_fd_pr__nfet_01v8[id]
save @m.xa1.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xa1.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xa1.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xa1.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xa1.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xa1.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xa1.xm3.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xa1.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xa1.xm3.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xa1.xm4.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xa1.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xa1.xm4.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xa1.xm5.msky130_fd_pr__nfet_01v8[vds] @m.xa1.xm5.msky130_fd_pr__nfet_01v8[vdsat] @m.xa1.xm5.msky130_fd_pr__nfet_01v8[id]
save @m.xa1.xm6.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xa1.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xa1.xm6.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xa1.xm7.msky130_fd_pr__nfet_01v8[vds] @m.xa1.xm7.msky130_fd_pr__nfet_01v8[vdsat] @m.xa1.xm7.msky130_fd_pr__nfet_01v8[id]
save @m.xa1.xm11.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xa1.xm11.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xa1.xm11.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xa1.xm12.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xa1.xm12.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xa1.xm12.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xa1.xm13.msky130_fd_pr__nfet_01v8[vds] @m.xa1.xm13.msky130_fd_pr__nfet_01v8[vdsat] @m.xa1.xm13.msky130_fd_pr__nfet_01v8[id]
save @m.xa1.xm14.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xa1.xm14.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xa1.xm14.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xa1.xm15.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xa1.xm15.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xa1.xm15.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xa1.xm16.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xa1.xm16.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xa1.xm16.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xa1.xm17.msky130_fd_pr__nfet_01v8[vds] @m.xa1.xm17.msky130_fd_pr__nfet_01v8[vdsat] @m.xa1.xm17.msky130_fd_pr__nfet_01v8[id]
save @m.xa1.xm18.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xa1.xm18.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xa1.xm18.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xa1.xm19.msky130_fd_pr__nfet_01v8[vds] @m.xa1.xm19.msky130_fd_pr__nfet_01v8[vdsat] @m.xa1.xm19.msky130_fd_pr__nfet_01v8[id]
save @m.xa2.xmb0.msky130_fd_pr__nfet_01v8[vds] @m.xa2.xmb0.msky130_fd_pr__nfet_01v8[vdsat] @m.xa2.xmb0.msky130_fd_pr__nfet_01v8[id]
save @m.xa2.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xa2.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xa2.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xa2.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xa2.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xa2.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xa2.xm3.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xa2.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xa2.xm3.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xa2.xm4.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xa2.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xa2.xm4.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xa2.xm5.msky130_fd_pr__nfet_01v8[vds] @m.xa2.xm5.msky130_fd_pr__nfet_01v8[vdsat] @m.xa2.xm5.msky130_fd_pr__nfet_01v8[id]
save @m.xa2.xm6.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xa2.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xa2.xm6.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xa2.xm7.msky130_fd_pr__nfet_01v8[vds] @m.xa2.xm7.msky130_fd_pr__nfet_01v8[vdsat] @m.xa2.xm7.msky130_fd_pr__nfet_01v8[id]
save @m.xa2.xm11.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xa2.xm11.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xa2.xm11.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xa2.xm12.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xa2.xm12.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xa2.xm12.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xa2.xm13.msky130_fd_pr__nfet_01v8[vds] @m.xa2.xm13.msky130_fd_pr__nfet_01v8[vdsat] @m.xa2.xm13.msky130_fd_pr__nfet_01v8[id]
save @m.xa2.xm14.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xa2.xm14.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xa2.xm14.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xa2.xm15.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xa2.xm15.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xa2.xm15.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xa2.xm16.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xa2.xm16.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xa2.xm16.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xa2.xm17.msky130_fd_pr__nfet_01v8[vds] @m.xa2.xm17.msky130_fd_pr__nfet_01v8[vdsat] @m.xa2.xm17.msky130_fd_pr__nfet_01v8[id]
save @m.xa2.xm18.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xa2.xm18.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xa2.xm18.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xa2.xm19.msky130_fd_pr__nfet_01v8[vds] @m.xa2.xm19.msky130_fd_pr__nfet_01v8[vdsat] @m.xa2.xm19.msky130_fd_pr__nfet_01v8[id]
tran 20n 30u
meas tran idd_ua avg i(vdd) from=28u to=30u
let idd_ua = -idd_ua*1e6
meas tran out_v find v(out) at=30u
meas tran v1_v find v(v1) at=30u
meas tran n1_a1_v find v(xa1.n1) at=30u
meas tran n1_a2_v find v(xa2.n1) at=30u
print idd_ua
let worst = 1e6
let end = length(time) - 1
let xa1_xmb0_margin_mv = 1e3*(abs(@m.xa1.xmb0.msky130_fd_pr__nfet_01v8[vds][end]) - abs(@m.xa1.xmb0.msky130_fd_pr__nfet_01v8[vdsat][end]))
let xa1_xmb0_id_ua = 1e6*abs(@m.xa1.xmb0.msky130_fd_pr__nfet_01v8[id][end])
print xa1_xmb0_margin_mv xa1_xmb0_id_ua
if xa1_xmb0_margin_mv < worst
  let worst = xa1_xmb0_margin_mv
end
let xa1_xm1_margin_mv = 1e3*(abs(@m.xa1.xm1.msky130_fd_pr__nfet_01v8_lvt[vds][end]) - abs(@m.xa1.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat][end]))
let xa1_xm1_id_ua = 1e6*abs(@m.xa1.xm1.msky130_fd_pr__nfet_01v8_lvt[id][end])
print xa1_xm1_margin_mv xa1_xm1_id_ua
if xa1_xm1_margin_mv < worst
  let worst = xa1_xm1_margin_mv
end
let xa1_xm2_margin_mv = 1e3*(abs(@m.xa1.xm2.msky130_fd_pr__nfet_01v8_lvt[vds][end]) - abs(@m.xa1.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat][end]))
let xa1_xm2_id_ua = 1e6*abs(@m.xa1.xm2.msky130_fd_pr__nfet_01v8_lvt[id][end])
print xa1_xm2_margin_mv xa1_xm2_id_ua
if xa1_xm2_margin_mv < worst
  let worst = xa1_xm2_margin_mv
end
let xa1_xm3_margin_mv = 1e3*(abs(@m.xa1.xm3.msky130_fd_pr__pfet_01v8_lvt[vds][end]) - abs(@m.xa1.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat][end]))
let xa1_xm3_id_ua = 1e6*abs(@m.xa1.xm3.msky130_fd_pr__pfet_01v8_lvt[id][end])
print xa1_xm3_margin_mv xa1_xm3_id_ua
if xa1_xm3_margin_mv < worst
  let worst = xa1_xm3_margin_mv
end
let xa1_xm4_margin_mv = 1e3*(abs(@m.xa1.xm4.msky130_fd_pr__pfet_01v8_lvt[vds][end]) - abs(@m.xa1.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat][end]))
let xa1_xm4_id_ua = 1e6*abs(@m.xa1.xm4.msky130_fd_pr__pfet_01v8_lvt[id][end])
print xa1_xm4_margin_mv xa1_xm4_id_ua
if xa1_xm4_margin_mv < worst
  let worst = xa1_xm4_margin_mv
end
let xa1_xm5_margin_mv = 1e3*(abs(@m.xa1.xm5.msky130_fd_pr__nfet_01v8[vds][end]) - abs(@m.xa1.xm5.msky130_fd_pr__nfet_01v8[vdsat][end]))
let xa1_xm5_id_ua = 1e6*abs(@m.xa1.xm5.msky130_fd_pr__nfet_01v8[id][end])
print xa1_xm5_margin_mv xa1_xm5_id_ua
if xa1_xm5_margin_mv < worst
  let worst = xa1_xm5_margin_mv
end
let xa1_xm6_margin_mv = 1e3*(abs(@m.xa1.xm6.msky130_fd_pr__pfet_01v8_lvt[vds][end]) - abs(@m.xa1.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat][end]))
let xa1_xm6_id_ua = 1e6*abs(@m.xa1.xm6.msky130_fd_pr__pfet_01v8_lvt[id][end])
print xa1_xm6_margin_mv xa1_xm6_id_ua
if xa1_xm6_margin_mv < worst
  let worst = xa1_xm6_margin_mv
end
let xa1_xm7_margin_mv = 1e3*(abs(@m.xa1.xm7.msky130_fd_pr__nfet_01v8[vds][end]) - abs(@m.xa1.xm7.msky130_fd_pr__nfet_01v8[vdsat][end]))
let xa1_xm7_id_ua = 1e6*abs(@m.xa1.xm7.msky130_fd_pr__nfet_01v8[id][end])
print xa1_xm7_margin_mv xa1_xm7_id_ua
if xa1_xm7_margin_mv < worst
  let worst = xa1_xm7_margin_mv
end
let xa1_xm11_margin_mv = 1e3*(abs(@m.xa1.xm11.msky130_fd_pr__nfet_01v8_lvt[vds][end]) - abs(@m.xa1.xm11.msky130_fd_pr__nfet_01v8_lvt[vdsat][end]))
let xa1_xm11_id_ua = 1e6*abs(@m.xa1.xm11.msky130_fd_pr__nfet_01v8_lvt[id][end])
print xa1_xm11_margin_mv xa1_xm11_id_ua
if xa1_xm11_margin_mv < worst
  let worst = xa1_xm11_margin_mv
end
let xa1_xm12_margin_mv = 1e3*(abs(@m.xa1.xm12.msky130_fd_pr__nfet_01v8_lvt[vds][end]) - abs(@m.xa1.xm12.msky130_fd_pr__nfet_01v8_lvt[vdsat][end]))
let xa1_xm12_id_ua = 1e6*abs(@m.xa1.xm12.msky130_fd_pr__nfet_01v8_lvt[id][end])
print xa1_xm12_margin_mv xa1_xm12_id_ua
if xa1_xm12_margin_mv < worst
  let worst = xa1_xm12_margin_mv
end
let xa1_xm13_margin_mv = 1e3*(abs(@m.xa1.xm13.msky130_fd_pr__nfet_01v8[vds][end]) - abs(@m.xa1.xm13.msky130_fd_pr__nfet_01v8[vdsat][end]))
let xa1_xm13_id_ua = 1e6*abs(@m.xa1.xm13.msky130_fd_pr__nfet_01v8[id][end])
print xa1_xm13_margin_mv xa1_xm13_id_ua
if xa1_xm13_margin_mv < worst
  let worst = xa1_xm13_margin_mv
end
let xa1_xm14_margin_mv = 1e3*(abs(@m.xa1.xm14.msky130_fd_pr__pfet_01v8_lvt[vds][end]) - abs(@m.xa1.xm14.msky130_fd_pr__pfet_01v8_lvt[vdsat][end]))
let xa1_xm14_id_ua = 1e6*abs(@m.xa1.xm14.msky130_fd_pr__pfet_01v8_lvt[id][end])
print xa1_xm14_margin_mv xa1_xm14_id_ua
if xa1_xm14_margin_mv < worst
  let worst = xa1_xm14_margin_mv
end
let xa1_xm15_margin_mv = 1e3*(abs(@m.xa1.xm15.msky130_fd_pr__pfet_01v8_lvt[vds][end]) - abs(@m.xa1.xm15.msky130_fd_pr__pfet_01v8_lvt[vdsat][end]))
let xa1_xm15_id_ua = 1e6*abs(@m.xa1.xm15.msky130_fd_pr__pfet_01v8_lvt[id][end])
print xa1_xm15_margin_mv xa1_xm15_id_ua
if xa1_xm15_margin_mv < worst
  let worst = xa1_xm15_margin_mv
end
let xa1_xm16_margin_mv = 1e3*(abs(@m.xa1.xm16.msky130_fd_pr__pfet_01v8_lvt[vds][end]) - abs(@m.xa1.xm16.msky130_fd_pr__pfet_01v8_lvt[vdsat][end]))
let xa1_xm16_id_ua = 1e6*abs(@m.xa1.xm16.msky130_fd_pr__pfet_01v8_lvt[id][end])
print xa1_xm16_margin_mv xa1_xm16_id_ua
if xa1_xm16_margin_mv < worst
  let worst = xa1_xm16_margin_mv
end
let xa1_xm17_margin_mv = 1e3*(abs(@m.xa1.xm17.msky130_fd_pr__nfet_01v8[vds][end]) - abs(@m.xa1.xm17.msky130_fd_pr__nfet_01v8[vdsat][end]))
let xa1_xm17_id_ua = 1e6*abs(@m.xa1.xm17.msky130_fd_pr__nfet_01v8[id][end])
print xa1_xm17_margin_mv xa1_xm17_id_ua
if xa1_xm17_margin_mv < worst
  let worst = xa1_xm17_margin_mv
end
let xa1_xm18_margin_mv = 1e3*(abs(@m.xa1.xm18.msky130_fd_pr__pfet_01v8_lvt[vds][end]) - abs(@m.xa1.xm18.msky130_fd_pr__pfet_01v8_lvt[vdsat][end]))
let xa1_xm18_id_ua = 1e6*abs(@m.xa1.xm18.msky130_fd_pr__pfet_01v8_lvt[id][end])
print xa1_xm18_margin_mv xa1_xm18_id_ua
if xa1_xm18_margin_mv < worst
  let worst = xa1_xm18_margin_mv
end
let xa1_xm19_margin_mv = 1e3*(abs(@m.xa1.xm19.msky130_fd_pr__nfet_01v8[vds][end]) - abs(@m.xa1.xm19.msky130_fd_pr__nfet_01v8[vdsat][end]))
let xa1_xm19_id_ua = 1e6*abs(@m.xa1.xm19.msky130_fd_pr__nfet_01v8[id][end])
print xa1_xm19_margin_mv xa1_xm19_id_ua
if xa1_xm19_margin_mv < worst
  let worst = xa1_xm19_margin_mv
end
let xa2_xmb0_margin_mv = 1e3*(abs(@m.xa2.xmb0.msky130_fd_pr__nfet_01v8[vds][end]) - abs(@m.xa2.xmb0.msky130_fd_pr__nfet_01v8[vdsat][end]))
let xa2_xmb0_id_ua = 1e6*abs(@m.xa2.xmb0.msky130_fd_pr__nfet_01v8[id][end])
print xa2_xmb0_margin_mv xa2_xmb0_id_ua
if xa2_xmb0_margin_mv < worst
  let worst = xa2_xmb0_margin_mv
end
let xa2_xm1_margin_mv = 1e3*(abs(@m.xa2.xm1.msky130_fd_pr__nfet_01v8_lvt[vds][end]) - abs(@m.xa2.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat][end]))
let xa2_xm1_id_ua = 1e6*abs(@m.xa2.xm1.msky130_fd_pr__nfet_01v8_lvt[id][end])
print xa2_xm1_margin_mv xa2_xm1_id_ua
if xa2_xm1_margin_mv < worst
  let worst = xa2_xm1_margin_mv
end
let xa2_xm2_margin_mv = 1e3*(abs(@m.xa2.xm2.msky130_fd_pr__nfet_01v8_lvt[vds][end]) - abs(@m.xa2.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat][end]))
let xa2_xm2_id_ua = 1e6*abs(@m.xa2.xm2.msky130_fd_pr__nfet_01v8_lvt[id][end])
print xa2_xm2_margin_mv xa2_xm2_id_ua
if xa2_xm2_margin_mv < worst
  let worst = xa2_xm2_margin_mv
end
let xa2_xm3_margin_mv = 1e3*(abs(@m.xa2.xm3.msky130_fd_pr__pfet_01v8_lvt[vds][end]) - abs(@m.xa2.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat][end]))
let xa2_xm3_id_ua = 1e6*abs(@m.xa2.xm3.msky130_fd_pr__pfet_01v8_lvt[id][end])
print xa2_xm3_margin_mv xa2_xm3_id_ua
if xa2_xm3_margin_mv < worst
  let worst = xa2_xm3_margin_mv
end
let xa2_xm4_margin_mv = 1e3*(abs(@m.xa2.xm4.msky130_fd_pr__pfet_01v8_lvt[vds][end]) - abs(@m.xa2.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat][end]))
let xa2_xm4_id_ua = 1e6*abs(@m.xa2.xm4.msky130_fd_pr__pfet_01v8_lvt[id][end])
print xa2_xm4_margin_mv xa2_xm4_id_ua
if xa2_xm4_margin_mv < worst
  let worst = xa2_xm4_margin_mv
end
let xa2_xm5_margin_mv = 1e3*(abs(@m.xa2.xm5.msky130_fd_pr__nfet_01v8[vds][end]) - abs(@m.xa2.xm5.msky130_fd_pr__nfet_01v8[vdsat][end]))
let xa2_xm5_id_ua = 1e6*abs(@m.xa2.xm5.msky130_fd_pr__nfet_01v8[id][end])
print xa2_xm5_margin_mv xa2_xm5_id_ua
if xa2_xm5_margin_mv < worst
  let worst = xa2_xm5_margin_mv
end
let xa2_xm6_margin_mv = 1e3*(abs(@m.xa2.xm6.msky130_fd_pr__pfet_01v8_lvt[vds][end]) - abs(@m.xa2.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat][end]))
let xa2_xm6_id_ua = 1e6*abs(@m.xa2.xm6.msky130_fd_pr__pfet_01v8_lvt[id][end])
print xa2_xm6_margin_mv xa2_xm6_id_ua
if xa2_xm6_margin_mv < worst
  let worst = xa2_xm6_margin_mv
end
let xa2_xm7_margin_mv = 1e3*(abs(@m.xa2.xm7.msky130_fd_pr__nfet_01v8[vds][end]) - abs(@m.xa2.xm7.msky130_fd_pr__nfet_01v8[vdsat][end]))
let xa2_xm7_id_ua = 1e6*abs(@m.xa2.xm7.msky130_fd_pr__nfet_01v8[id][end])
print xa2_xm7_margin_mv xa2_xm7_id_ua
if xa2_xm7_margin_mv < worst
  let worst = xa2_xm7_margin_mv
end
let xa2_xm11_margin_mv = 1e3*(abs(@m.xa2.xm11.msky130_fd_pr__nfet_01v8_lvt[vds][end]) - abs(@m.xa2.xm11.msky130_fd_pr__nfet_01v8_lvt[vdsat][end]))
let xa2_xm11_id_ua = 1e6*abs(@m.xa2.xm11.msky130_fd_pr__nfet_01v8_lvt[id][end])
print xa2_xm11_margin_mv xa2_xm11_id_ua
if xa2_xm11_margin_mv < worst
  let worst = xa2_xm11_margin_mv
end
let xa2_xm12_margin_mv = 1e3*(abs(@m.xa2.xm12.msky130_fd_pr__nfet_01v8_lvt[vds][end]) - abs(@m.xa2.xm12.msky130_fd_pr__nfet_01v8_lvt[vdsat][end]))
let xa2_xm12_id_ua = 1e6*abs(@m.xa2.xm12.msky130_fd_pr__nfet_01v8_lvt[id][end])
print xa2_xm12_margin_mv xa2_xm12_id_ua
if xa2_xm12_margin_mv < worst
  let worst = xa2_xm12_margin_mv
end
let xa2_xm13_margin_mv = 1e3*(abs(@m.xa2.xm13.msky130_fd_pr__nfet_01v8[vds][end]) - abs(@m.xa2.xm13.msky130_fd_pr__nfet_01v8[vdsat][end]))
let xa2_xm13_id_ua = 1e6*abs(@m.xa2.xm13.msky130_fd_pr__nfet_01v8[id][end])
print xa2_xm13_margin_mv xa2_xm13_id_ua
if xa2_xm13_margin_mv < worst
  let worst = xa2_xm13_margin_mv
end
let xa2_xm14_margin_mv = 1e3*(abs(@m.xa2.xm14.msky130_fd_pr__pfet_01v8_lvt[vds][end]) - abs(@m.xa2.xm14.msky130_fd_pr__pfet_01v8_lvt[vdsat][end]))
let xa2_xm14_id_ua = 1e6*abs(@m.xa2.xm14.msky130_fd_pr__pfet_01v8_lvt[id][end])
print xa2_xm14_margin_mv xa2_xm14_id_ua
if xa2_xm14_margin_mv < worst
  let worst = xa2_xm14_margin_mv
end
let xa2_xm15_margin_mv = 1e3*(abs(@m.xa2.xm15.msky130_fd_pr__pfet_01v8_lvt[vds][end]) - abs(@m.xa2.xm15.msky130_fd_pr__pfet_01v8_lvt[vdsat][end]))
let xa2_xm15_id_ua = 1e6*abs(@m.xa2.xm15.msky130_fd_pr__pfet_01v8_lvt[id][end])
print xa2_xm15_margin_mv xa2_xm15_id_ua
if xa2_xm15_margin_mv < worst
  let worst = xa2_xm15_margin_mv
end
let xa2_xm16_margin_mv = 1e3*(abs(@m.xa2.xm16.msky130_fd_pr__pfet_01v8_lvt[vds][end]) - abs(@m.xa2.xm16.msky130_fd_pr__pfet_01v8_lvt[vdsat][end]))
let xa2_xm16_id_ua = 1e6*abs(@m.xa2.xm16.msky130_fd_pr__pfet_01v8_lvt[id][end])
print xa2_xm16_margin_mv xa2_xm16_id_ua
if xa2_xm16_margin_mv < worst
  let worst = xa2_xm16_margin_mv
end
let xa2_xm17_margin_mv = 1e3*(abs(@m.xa2.xm17.msky130_fd_pr__nfet_01v8[vds][end]) - abs(@m.xa2.xm17.msky130_fd_pr__nfet_01v8[vdsat][end]))
let xa2_xm17_id_ua = 1e6*abs(@m.xa2.xm17.msky130_fd_pr__nfet_01v8[id][end])
print xa2_xm17_margin_mv xa2_xm17_id_ua
if xa2_xm17_margin_mv < worst
  let worst = xa2_xm17_margin_mv
end
let xa2_xm18_margin_mv = 1e3*(abs(@m.xa2.xm18.msky130_fd_pr__pfet_01v8_lvt[vds][end]) - abs(@m.xa2.xm18.msky130_fd_pr__pfet_01v8_lvt[vdsat][end]))
let xa2_xm18_id_ua = 1e6*abs(@m.xa2.xm18.msky130_fd_pr__pfet_01v8_lvt[id][end])
print xa2_xm18_margin_mv xa2_xm18_id_ua
if xa2_xm18_margin_mv < worst
  let worst = xa2_xm18_margin_mv
end
let xa2_xm19_margin_mv = 1e3*(abs(@m.xa2.xm19.msky130_fd_pr__nfet_01v8[vds][end]) - abs(@m.xa2.xm19.msky130_fd_pr__nfet_01v8[vdsat][end]))
let xa2_xm19_id_ua = 1e6*abs(@m.xa2.xm19.msky130_fd_pr__nfet_01v8[id][end])
print xa2_xm19_margin_mv xa2_xm19_id_ua
if xa2_xm19_margin_mv < worst
  let worst = xa2_xm19_margin_mv
end
let worst_margin_mv = worst
print worst_margin_mv
.endc
.end
