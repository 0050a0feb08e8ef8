.subckt bias VDD VSS PDIN PD PDB IB1 IB2

* POWER-DOWN INVERTERS
* l=0.5 keeps the off-state leakage low at ff and 85 C.
XMIP1 PDB PDIN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN1 PDB PDIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMIP2 PD PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN2 PD PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* PMOS MIRROR
XMP1 pgate pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.25 uA, long for supply rejection
XMP2 ngate pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS PAIR AND SOURCE RESISTOR
* K = 8 unit devices in weak inversion, l=4 against drain-voltage pull.
XMN1 ngate ngate VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMN2A pgate ngate source VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMN2B pgate ngate source VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMN2C pgate ngate source VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMN2D pgate ngate source VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMN2E pgate ngate source VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMN2F pgate ngate source VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMN2G pgate ngate source VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMN2H pgate ngate source VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRS source VSS VSS sky130_fd_pr__res_high_po w=0.69 l=122 $ 58 kOhm at tt, trimmed for IB1 = 2.5 uA

* OUTPUT MIRRORS
XMO1A IB1 pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units, 2.5 uA
XMO1B IB1 pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO2A IB2 pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO2B IB2 pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* START-UP
* The pull-up chain (0.18 uA at tt) must stay well below the sense sink, which
* copies the core branch current (1.25 uA). sense then sits near VSS (5 mV at tt) whenever the loop runs.
XMPUA pullup1 PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPUB pullup2 PD pullup1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPUC pullup3 PD pullup2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPUD sense PD pullup3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNS sense ngate VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* R_su is 47.6 kOhm at tt, so I_su = (v(su_a) - v(su_b)) / 47.6k.
XMSU pgate sense su_a VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ standard Vt, off at sense = 0
XRSU su_a su_b VSS sky130_fd_pr__res_high_po w=0.69 l=100
XMEN su_b PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* POWER-DOWN CLAMPS
XMCP pgate PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMCN ngate PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMCS sense PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* SUPPLY TRACKING
* pgate must follow VDD at 13.56 MHz, so its capacitance returns to VDD.
XCP VDD pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1.7 pF in inversion

.ends bias
