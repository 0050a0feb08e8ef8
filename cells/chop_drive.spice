.subckt chop_drive VDD VSS PD PH1IN PH2IN PH1 PH1B PH2 PH2B VDDF

* SUPPLY FILTER
XR1 VDD r1 VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kOhm each at tt
XR2 r1 r2 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XR3 r2 r3 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XR4 r3 r4 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XR5 r4 VDDF VSS sky130_fd_pr__res_high_po w=0.35 l=100
XC1 VSS VDDF VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=11 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1.75 pF each in inversion
XC2 VSS VDDF VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=11 ad=5.8 as=5.8 pd=40.58 ps=40.58
XC3 VSS VDDF VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=11 ad=5.8 as=5.8 pd=40.58 ps=40.58

* POWER-DOWN BYPASS
* The inverter runs on the raw VDD, so the bypass turns on as soon as the supply rises with PD high.
XMBP pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBN pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB VDDF pdb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PHASE DRIVERS
* Standard-threshold devices, because the inputs swing to the raw VDD and leave the first PMOS with about
* 0.2 V of drive at the ripple's trough. The PMOS are l=0.35: at l=0.15 a w=0.84 pfet_01v8 leaks 37 nA at
* ff and 85 C.
XMP1B PH1B PH1IN VDDF VDDF sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN1B PH1B PH1IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP1 PH1 PH1B VDDF VDDF sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN1 PH1 PH1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP2B PH2B PH2IN VDDF VDDF sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2B PH2B PH2IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP2 PH2 PH2B VDDF VDDF sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 PH2 PH2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends chop_drive
