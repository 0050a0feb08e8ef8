* ncff_opamp, extracted by Magic: the main and feedforward pair fingers, the main mirror fingers, dummies and a clamp on m1
.subckt ncff_opamp VDD VSS INP INN OUT IBIAS PD PDB
X5 VDD m1 n1 VDD sky130_fd_pr__pfet_01v8_lvt ad=0.63 pd=3.86 as=0.63 ps=3.86 w=3.5 l=8
X7 fb INN tail3 VSS sky130_fd_pr__nfet_01v8_lvt ad=1.8 pd=10.36 as=1.8 ps=10.36 w=10 l=0.5
X8 m1 m1 VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.63 pd=3.86 as=0.63 ps=3.86 w=3.5 l=8
X11 tail1 tail1 tail1 VSS sky130_fd_pr__nfet_01v8_lvt ad=1.8 pd=10.72 as=19.152 ps=114.32 w=5 l=8
X18 VDD m1 m1 VDD sky130_fd_pr__pfet_01v8_lvt ad=0.63 pd=3.86 as=0.63 ps=3.86 w=3.5 l=8
X32 tail1 tail1 tail1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.9 pd=5.36 as=0 ps=0 w=5 l=8
X34 tail1 tail1 tail1 VSS sky130_fd_pr__nfet_01v8_lvt ad=1.8 pd=10.72 as=0 ps=0 w=5 l=8
X37 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1.53 pd=9.22 as=79.0524 ps=464.38 w=4.25 l=0.75
X51 tail1 tail1 tail1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.9 pd=5.36 as=0 ps=0 w=5 l=8
X65 m1 PDB VDD VDD sky130_fd_pr__pfet_01v8 ad=0.36 pd=2.72 as=0.18 ps=1.36 w=1 l=0.15
X61 n1 INP tail1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.9 pd=5.36 as=0.9 ps=5.36 w=5 l=8
X70 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1.26 pd=7.72 as=0 ps=0 w=3.5 l=8
X73 tail1 INN m1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.9 pd=5.36 as=0.9 ps=5.36 w=5 l=8
X79 fb INN tail3 VSS sky130_fd_pr__nfet_01v8_lvt ad=1.8 pd=10.36 as=1.8 ps=10.36 w=10 l=0.5
X80 m1 m1 VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.63 pd=3.86 as=0.63 ps=3.86 w=3.5 l=8
X86 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.63 pd=3.86 as=0 ps=0 w=3.5 l=8
X91 m1 INN tail1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.9 pd=5.36 as=0.9 ps=5.36 w=5 l=8
X92 VDD m1 n1 VDD sky130_fd_pr__pfet_01v8_lvt ad=0.63 pd=3.86 as=0.63 ps=3.86 w=3.5 l=8
X93 n1 m1 VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.63 pd=3.86 as=0.63 ps=3.86 w=3.5 l=8
X96 tail1 INP n1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.9 pd=5.36 as=0.9 ps=5.36 w=5 l=8
X105 m1 INN tail1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.9 pd=5.36 as=0.9 ps=5.36 w=5 l=8
X107 tail1 INP n1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.9 pd=5.36 as=0.9 ps=5.36 w=5 l=8
X111 tail3 INN fb VSS sky130_fd_pr__nfet_01v8_lvt ad=1.8 pd=10.36 as=1.8 ps=10.36 w=10 l=0.5
X116 fa INP tail3 VSS sky130_fd_pr__nfet_01v8_lvt ad=1.8 pd=10.36 as=1.8 ps=10.36 w=10 l=0.5
X117 tail3 INP fa VSS sky130_fd_pr__nfet_01v8_lvt ad=1.8 pd=10.36 as=1.8 ps=10.36 w=10 l=0.5
X123 tail1 INN m1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.9 pd=5.36 as=0.9 ps=5.36 w=5 l=8
X127 n1 INP tail1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.9 pd=5.36 as=0.9 ps=5.36 w=5 l=8
X128 n1 m1 VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.63 pd=3.86 as=0.63 ps=3.86 w=3.5 l=8
X131 fa INP tail3 VSS sky130_fd_pr__nfet_01v8_lvt ad=1.8 pd=10.36 as=1.8 ps=10.36 w=10 l=0.5
X143 VDD m1 m1 VDD sky130_fd_pr__pfet_01v8_lvt ad=0.63 pd=3.86 as=0.63 ps=3.86 w=3.5 l=8
X144 tail3 INP fa VSS sky130_fd_pr__nfet_01v8_lvt ad=1.8 pd=10.36 as=1.8 ps=10.36 w=10 l=0.5
X146 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.765 pd=4.61 as=0 ps=0 w=4.25 l=0.75
X148 tail3 INN fb VSS sky130_fd_pr__nfet_01v8_lvt ad=1.8 pd=10.36 as=1.8 ps=10.36 w=10 l=0.5
.ends ncff_opamp
