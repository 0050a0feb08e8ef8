.subckt out_hold VDD VSS OUT REF PD PDB

* TRANSMISSION GATE
* lvt devices keep the switch under 6 kOhm at ss, -40 C and 1.62 V with OUT near REF.
XMN OUT PD REF VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP OUT PDB REF VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends out_hold
