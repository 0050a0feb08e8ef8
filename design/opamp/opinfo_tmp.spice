* operating point of every device in A2
.control
op
echo xa2.xmb0 $&@m.xa2.xmb0.msky130_fd_pr__nfet_01v8[id] $&@m.xa2.xmb0.msky130_fd_pr__nfet_01v8[vds] $&@m.xa2.xmb0.msky130_fd_pr__nfet_01v8[vgs] $&@m.xa2.xmb0.msky130_fd_pr__nfet_01v8[vdsat] $&@m.xa2.xmb0.msky130_fd_pr__nfet_01v8[vth] $&@m.xa2.xmb0.msky130_fd_pr__nfet_01v8[gm] $&@m.xa2.xmb0.msky130_fd_pr__nfet_01v8[gds]
echo xa2.xmb1 $&@m.xa2.xmb1.msky130_fd_pr__nfet_01v8[id] $&@m.xa2.xmb1.msky130_fd_pr__nfet_01v8[vds] $&@m.xa2.xmb1.msky130_fd_pr__nfet_01v8[vgs] $&@m.xa2.xmb1.msky130_fd_pr__nfet_01v8[vdsat] $&@m.xa2.xmb1.msky130_fd_pr__nfet_01v8[vth] $&@m.xa2.xmb1.msky130_fd_pr__nfet_01v8[gm] $&@m.xa2.xmb1.msky130_fd_pr__nfet_01v8[gds]
echo xa2.xm1 $&@m.xa2.xm1.msky130_fd_pr__nfet_01v8_lvt[id] $&@m.xa2.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] $&@m.xa2.xm1.msky130_fd_pr__nfet_01v8_lvt[vgs] $&@m.xa2.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat] $&@m.xa2.xm1.msky130_fd_pr__nfet_01v8_lvt[vth] $&@m.xa2.xm1.msky130_fd_pr__nfet_01v8_lvt[gm] $&@m.xa2.xm1.msky130_fd_pr__nfet_01v8_lvt[gds]
echo xa2.xm2 $&@m.xa2.xm2.msky130_fd_pr__nfet_01v8_lvt[id] $&@m.xa2.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] $&@m.xa2.xm2.msky130_fd_pr__nfet_01v8_lvt[vgs] $&@m.xa2.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat] $&@m.xa2.xm2.msky130_fd_pr__nfet_01v8_lvt[vth] $&@m.xa2.xm2.msky130_fd_pr__nfet_01v8_lvt[gm] $&@m.xa2.xm2.msky130_fd_pr__nfet_01v8_lvt[gds]
echo xa2.xm3 $&@m.xa2.xm3.msky130_fd_pr__pfet_01v8_lvt[id] $&@m.xa2.xm3.msky130_fd_pr__pfet_01v8_lvt[vds] $&@m.xa2.xm3.msky130_fd_pr__pfet_01v8_lvt[vgs] $&@m.xa2.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat] $&@m.xa2.xm3.msky130_fd_pr__pfet_01v8_lvt[vth] $&@m.xa2.xm3.msky130_fd_pr__pfet_01v8_lvt[gm] $&@m.xa2.xm3.msky130_fd_pr__pfet_01v8_lvt[gds]
echo xa2.xm4 $&@m.xa2.xm4.msky130_fd_pr__pfet_01v8_lvt[id] $&@m.xa2.xm4.msky130_fd_pr__pfet_01v8_lvt[vds] $&@m.xa2.xm4.msky130_fd_pr__pfet_01v8_lvt[vgs] $&@m.xa2.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat] $&@m.xa2.xm4.msky130_fd_pr__pfet_01v8_lvt[vth] $&@m.xa2.xm4.msky130_fd_pr__pfet_01v8_lvt[gm] $&@m.xa2.xm4.msky130_fd_pr__pfet_01v8_lvt[gds]
echo xa2.xm5 $&@m.xa2.xm5.msky130_fd_pr__nfet_01v8[id] $&@m.xa2.xm5.msky130_fd_pr__nfet_01v8[vds] $&@m.xa2.xm5.msky130_fd_pr__nfet_01v8[vgs] $&@m.xa2.xm5.msky130_fd_pr__nfet_01v8[vdsat] $&@m.xa2.xm5.msky130_fd_pr__nfet_01v8[vth] $&@m.xa2.xm5.msky130_fd_pr__nfet_01v8[gm] $&@m.xa2.xm5.msky130_fd_pr__nfet_01v8[gds]
echo xa2.xm6 $&@m.xa2.xm6.msky130_fd_pr__pfet_01v8_lvt[id] $&@m.xa2.xm6.msky130_fd_pr__pfet_01v8_lvt[vds] $&@m.xa2.xm6.msky130_fd_pr__pfet_01v8_lvt[vgs] $&@m.xa2.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat] $&@m.xa2.xm6.msky130_fd_pr__pfet_01v8_lvt[vth] $&@m.xa2.xm6.msky130_fd_pr__pfet_01v8_lvt[gm] $&@m.xa2.xm6.msky130_fd_pr__pfet_01v8_lvt[gds]
echo xa2.xm7 $&@m.xa2.xm7.msky130_fd_pr__nfet_01v8[id] $&@m.xa2.xm7.msky130_fd_pr__nfet_01v8[vds] $&@m.xa2.xm7.msky130_fd_pr__nfet_01v8[vgs] $&@m.xa2.xm7.msky130_fd_pr__nfet_01v8[vdsat] $&@m.xa2.xm7.msky130_fd_pr__nfet_01v8[vth] $&@m.xa2.xm7.msky130_fd_pr__nfet_01v8[gm] $&@m.xa2.xm7.msky130_fd_pr__nfet_01v8[gds]
echo xa2.xm11 $&@m.xa2.xm11.msky130_fd_pr__nfet_01v8_lvt[id] $&@m.xa2.xm11.msky130_fd_pr__nfet_01v8_lvt[vds] $&@m.xa2.xm11.msky130_fd_pr__nfet_01v8_lvt[vgs] $&@m.xa2.xm11.msky130_fd_pr__nfet_01v8_lvt[vdsat] $&@m.xa2.xm11.msky130_fd_pr__nfet_01v8_lvt[vth] $&@m.xa2.xm11.msky130_fd_pr__nfet_01v8_lvt[gm] $&@m.xa2.xm11.msky130_fd_pr__nfet_01v8_lvt[gds]
echo xa2.xm12 $&@m.xa2.xm12.msky130_fd_pr__nfet_01v8_lvt[id] $&@m.xa2.xm12.msky130_fd_pr__nfet_01v8_lvt[vds] $&@m.xa2.xm12.msky130_fd_pr__nfet_01v8_lvt[vgs] $&@m.xa2.xm12.msky130_fd_pr__nfet_01v8_lvt[vdsat] $&@m.xa2.xm12.msky130_fd_pr__nfet_01v8_lvt[vth] $&@m.xa2.xm12.msky130_fd_pr__nfet_01v8_lvt[gm] $&@m.xa2.xm12.msky130_fd_pr__nfet_01v8_lvt[gds]
echo xa2.xm13 $&@m.xa2.xm13.msky130_fd_pr__nfet_01v8[id] $&@m.xa2.xm13.msky130_fd_pr__nfet_01v8[vds] $&@m.xa2.xm13.msky130_fd_pr__nfet_01v8[vgs] $&@m.xa2.xm13.msky130_fd_pr__nfet_01v8[vdsat] $&@m.xa2.xm13.msky130_fd_pr__nfet_01v8[vth] $&@m.xa2.xm13.msky130_fd_pr__nfet_01v8[gm] $&@m.xa2.xm13.msky130_fd_pr__nfet_01v8[gds]
echo xa2.xm14 $&@m.xa2.xm14.msky130_fd_pr__pfet_01v8_lvt[id] $&@m.xa2.xm14.msky130_fd_pr__pfet_01v8_lvt[vds] $&@m.xa2.xm14.msky130_fd_pr__pfet_01v8_lvt[vgs] $&@m.xa2.xm14.msky130_fd_pr__pfet_01v8_lvt[vdsat] $&@m.xa2.xm14.msky130_fd_pr__pfet_01v8_lvt[vth] $&@m.xa2.xm14.msky130_fd_pr__pfet_01v8_lvt[gm] $&@m.xa2.xm14.msky130_fd_pr__pfet_01v8_lvt[gds]
echo xa2.xm15 $&@m.xa2.xm15.msky130_fd_pr__pfet_01v8_lvt[id] $&@m.xa2.xm15.msky130_fd_pr__pfet_01v8_lvt[vds] $&@m.xa2.xm15.msky130_fd_pr__pfet_01v8_lvt[vgs] $&@m.xa2.xm15.msky130_fd_pr__pfet_01v8_lvt[vdsat] $&@m.xa2.xm15.msky130_fd_pr__pfet_01v8_lvt[vth] $&@m.xa2.xm15.msky130_fd_pr__pfet_01v8_lvt[gm] $&@m.xa2.xm15.msky130_fd_pr__pfet_01v8_lvt[gds]
echo xa2.xm16 $&@m.xa2.xm16.msky130_fd_pr__pfet_01v8_lvt[id] $&@m.xa2.xm16.msky130_fd_pr__pfet_01v8_lvt[vds] $&@m.xa2.xm16.msky130_fd_pr__pfet_01v8_lvt[vgs] $&@m.xa2.xm16.msky130_fd_pr__pfet_01v8_lvt[vdsat] $&@m.xa2.xm16.msky130_fd_pr__pfet_01v8_lvt[vth] $&@m.xa2.xm16.msky130_fd_pr__pfet_01v8_lvt[gm] $&@m.xa2.xm16.msky130_fd_pr__pfet_01v8_lvt[gds]
echo xa2.xm17 $&@m.xa2.xm17.msky130_fd_pr__nfet_01v8[id] $&@m.xa2.xm17.msky130_fd_pr__nfet_01v8[vds] $&@m.xa2.xm17.msky130_fd_pr__nfet_01v8[vgs] $&@m.xa2.xm17.msky130_fd_pr__nfet_01v8[vdsat] $&@m.xa2.xm17.msky130_fd_pr__nfet_01v8[vth] $&@m.xa2.xm17.msky130_fd_pr__nfet_01v8[gm] $&@m.xa2.xm17.msky130_fd_pr__nfet_01v8[gds]
echo xa2.xm18 $&@m.xa2.xm18.msky130_fd_pr__pfet_01v8_lvt[id] $&@m.xa2.xm18.msky130_fd_pr__pfet_01v8_lvt[vds] $&@m.xa2.xm18.msky130_fd_pr__pfet_01v8_lvt[vgs] $&@m.xa2.xm18.msky130_fd_pr__pfet_01v8_lvt[vdsat] $&@m.xa2.xm18.msky130_fd_pr__pfet_01v8_lvt[vth] $&@m.xa2.xm18.msky130_fd_pr__pfet_01v8_lvt[gm] $&@m.xa2.xm18.msky130_fd_pr__pfet_01v8_lvt[gds]
echo xa2.xm19 $&@m.xa2.xm19.msky130_fd_pr__nfet_01v8[id] $&@m.xa2.xm19.msky130_fd_pr__nfet_01v8[vds] $&@m.xa2.xm19.msky130_fd_pr__nfet_01v8[vgs] $&@m.xa2.xm19.msky130_fd_pr__nfet_01v8[vdsat] $&@m.xa2.xm19.msky130_fd_pr__nfet_01v8[vth] $&@m.xa2.xm19.msky130_fd_pr__nfet_01v8[gm] $&@m.xa2.xm19.msky130_fd_pr__nfet_01v8[gds]
echo xa2.xmh $&@m.xa2.xmh.msky130_fd_pr__pfet_01v8[id] $&@m.xa2.xmh.msky130_fd_pr__pfet_01v8[vds] $&@m.xa2.xmh.msky130_fd_pr__pfet_01v8[vgs] $&@m.xa2.xmh.msky130_fd_pr__pfet_01v8[vdsat] $&@m.xa2.xmh.msky130_fd_pr__pfet_01v8[vth] $&@m.xa2.xmh.msky130_fd_pr__pfet_01v8[gm] $&@m.xa2.xmh.msky130_fd_pr__pfet_01v8[gds]
echo xa2.xmp1 $&@m.xa2.xmp1.msky130_fd_pr__pfet_01v8[id] $&@m.xa2.xmp1.msky130_fd_pr__pfet_01v8[vds] $&@m.xa2.xmp1.msky130_fd_pr__pfet_01v8[vgs] $&@m.xa2.xmp1.msky130_fd_pr__pfet_01v8[vdsat] $&@m.xa2.xmp1.msky130_fd_pr__pfet_01v8[vth] $&@m.xa2.xmp1.msky130_fd_pr__pfet_01v8[gm] $&@m.xa2.xmp1.msky130_fd_pr__pfet_01v8[gds]
echo xa2.xmp2 $&@m.xa2.xmp2.msky130_fd_pr__pfet_01v8[id] $&@m.xa2.xmp2.msky130_fd_pr__pfet_01v8[vds] $&@m.xa2.xmp2.msky130_fd_pr__pfet_01v8[vgs] $&@m.xa2.xmp2.msky130_fd_pr__pfet_01v8[vdsat] $&@m.xa2.xmp2.msky130_fd_pr__pfet_01v8[vth] $&@m.xa2.xmp2.msky130_fd_pr__pfet_01v8[gm] $&@m.xa2.xmp2.msky130_fd_pr__pfet_01v8[gds]
echo xa2.xmp3 $&@m.xa2.xmp3.msky130_fd_pr__pfet_01v8[id] $&@m.xa2.xmp3.msky130_fd_pr__pfet_01v8[vds] $&@m.xa2.xmp3.msky130_fd_pr__pfet_01v8[vgs] $&@m.xa2.xmp3.msky130_fd_pr__pfet_01v8[vdsat] $&@m.xa2.xmp3.msky130_fd_pr__pfet_01v8[vth] $&@m.xa2.xmp3.msky130_fd_pr__pfet_01v8[gm] $&@m.xa2.xmp3.msky130_fd_pr__pfet_01v8[gds]
echo xa2.xmp4 $&@m.xa2.xmp4.msky130_fd_pr__pfet_01v8[id] $&@m.xa2.xmp4.msky130_fd_pr__pfet_01v8[vds] $&@m.xa2.xmp4.msky130_fd_pr__pfet_01v8[vgs] $&@m.xa2.xmp4.msky130_fd_pr__pfet_01v8[vdsat] $&@m.xa2.xmp4.msky130_fd_pr__pfet_01v8[vth] $&@m.xa2.xmp4.msky130_fd_pr__pfet_01v8[gm] $&@m.xa2.xmp4.msky130_fd_pr__pfet_01v8[gds]
echo xa2.xmr1 $&@m.xa2.xmr1.msky130_fd_pr__pfet_01v8_lvt[id] $&@m.xa2.xmr1.msky130_fd_pr__pfet_01v8_lvt[vds] $&@m.xa2.xmr1.msky130_fd_pr__pfet_01v8_lvt[vgs] $&@m.xa2.xmr1.msky130_fd_pr__pfet_01v8_lvt[vdsat] $&@m.xa2.xmr1.msky130_fd_pr__pfet_01v8_lvt[vth] $&@m.xa2.xmr1.msky130_fd_pr__pfet_01v8_lvt[gm] $&@m.xa2.xmr1.msky130_fd_pr__pfet_01v8_lvt[gds]
echo xa2.xmr2 $&@m.xa2.xmr2.msky130_fd_pr__nfet_01v8[id] $&@m.xa2.xmr2.msky130_fd_pr__nfet_01v8[vds] $&@m.xa2.xmr2.msky130_fd_pr__nfet_01v8[vgs] $&@m.xa2.xmr2.msky130_fd_pr__nfet_01v8[vdsat] $&@m.xa2.xmr2.msky130_fd_pr__nfet_01v8[vth] $&@m.xa2.xmr2.msky130_fd_pr__nfet_01v8[gm] $&@m.xa2.xmr2.msky130_fd_pr__nfet_01v8[gds]
echo xa2.xmr5 $&@m.xa2.xmr5.msky130_fd_pr__nfet_01v8[id] $&@m.xa2.xmr5.msky130_fd_pr__nfet_01v8[vds] $&@m.xa2.xmr5.msky130_fd_pr__nfet_01v8[vgs] $&@m.xa2.xmr5.msky130_fd_pr__nfet_01v8[vdsat] $&@m.xa2.xmr5.msky130_fd_pr__nfet_01v8[vth] $&@m.xa2.xmr5.msky130_fd_pr__nfet_01v8[gm] $&@m.xa2.xmr5.msky130_fd_pr__nfet_01v8[gds]
echo xa2.xmr3 $&@m.xa2.xmr3.msky130_fd_pr__pfet_01v8[id] $&@m.xa2.xmr3.msky130_fd_pr__pfet_01v8[vds] $&@m.xa2.xmr3.msky130_fd_pr__pfet_01v8[vgs] $&@m.xa2.xmr3.msky130_fd_pr__pfet_01v8[vdsat] $&@m.xa2.xmr3.msky130_fd_pr__pfet_01v8[vth] $&@m.xa2.xmr3.msky130_fd_pr__pfet_01v8[gm] $&@m.xa2.xmr3.msky130_fd_pr__pfet_01v8[gds]
echo xa2.xmr4 $&@m.xa2.xmr4.msky130_fd_pr__nfet_01v8[id] $&@m.xa2.xmr4.msky130_fd_pr__nfet_01v8[vds] $&@m.xa2.xmr4.msky130_fd_pr__nfet_01v8[vgs] $&@m.xa2.xmr4.msky130_fd_pr__nfet_01v8[vdsat] $&@m.xa2.xmr4.msky130_fd_pr__nfet_01v8[vth] $&@m.xa2.xmr4.msky130_fd_pr__nfet_01v8[gm] $&@m.xa2.xmr4.msky130_fd_pr__nfet_01v8[gds]
echo xa2.xmw1 $&@m.xa2.xmw1.msky130_fd_pr__pfet_01v8[id] $&@m.xa2.xmw1.msky130_fd_pr__pfet_01v8[vds] $&@m.xa2.xmw1.msky130_fd_pr__pfet_01v8[vgs] $&@m.xa2.xmw1.msky130_fd_pr__pfet_01v8[vdsat] $&@m.xa2.xmw1.msky130_fd_pr__pfet_01v8[vth] $&@m.xa2.xmw1.msky130_fd_pr__pfet_01v8[gm] $&@m.xa2.xmw1.msky130_fd_pr__pfet_01v8[gds]
echo xa2.xmw2 $&@m.xa2.xmw2.msky130_fd_pr__nfet_01v8[id] $&@m.xa2.xmw2.msky130_fd_pr__nfet_01v8[vds] $&@m.xa2.xmw2.msky130_fd_pr__nfet_01v8[vgs] $&@m.xa2.xmw2.msky130_fd_pr__nfet_01v8[vdsat] $&@m.xa2.xmw2.msky130_fd_pr__nfet_01v8[vth] $&@m.xa2.xmw2.msky130_fd_pr__nfet_01v8[gm] $&@m.xa2.xmw2.msky130_fd_pr__nfet_01v8[gds]
echo xa2.xmw3 $&@m.xa2.xmw3.msky130_fd_pr__pfet_01v8[id] $&@m.xa2.xmw3.msky130_fd_pr__pfet_01v8[vds] $&@m.xa2.xmw3.msky130_fd_pr__pfet_01v8[vgs] $&@m.xa2.xmw3.msky130_fd_pr__pfet_01v8[vdsat] $&@m.xa2.xmw3.msky130_fd_pr__pfet_01v8[vth] $&@m.xa2.xmw3.msky130_fd_pr__pfet_01v8[gm] $&@m.xa2.xmw3.msky130_fd_pr__pfet_01v8[gds]
echo xa2.xmw4 $&@m.xa2.xmw4.msky130_fd_pr__nfet_01v8[id] $&@m.xa2.xmw4.msky130_fd_pr__nfet_01v8[vds] $&@m.xa2.xmw4.msky130_fd_pr__nfet_01v8[vgs] $&@m.xa2.xmw4.msky130_fd_pr__nfet_01v8[vdsat] $&@m.xa2.xmw4.msky130_fd_pr__nfet_01v8[vth] $&@m.xa2.xmw4.msky130_fd_pr__nfet_01v8[gm] $&@m.xa2.xmw4.msky130_fd_pr__nfet_01v8[gds]
print v(out) v(v1) v(xa1.n1) v(xa2.n1) v(xa2.vddh) v(xa2.tail1) v(xa2.tail3)
print i(vdd)
.endc
.end
