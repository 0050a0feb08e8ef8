# Bias and output hold

## Design

The bias cell is a beta multiplier. A unit nfet_01v8_lvt diode (w=20 l=4) and eight such units with a res_high_po source resistor (w=0.69 l=122, 58 kOhm at tt) set the core current, and a pfet_01v8_lvt mirror (w=4 l=8 units) closes the loop. Each branch carries about 1.25 uA at tt. IB1 and IB2 are two mirror units each, so they source 2.5 uA at tt into the op-amps' IBIAS diodes. The long PMOS and NMOS devices keep the supply sensitivity near 8 %/V. A 1.7 pF pfet_01v8_lvt capacitor from the PMOS gate line to VDD makes that line follow the 13.56 MHz ripple, so the mirror outputs see little source-gate ripple.

Two inverters make PDB = not PDIN and PD = not PDB. With PD high, clamps pull the PMOS gate line to VDD and the NMOS gate line to VSS, the start-up sense node is held low, and an enable switch opens the start-up branch.

We start the loop with a current comparison at the node sense. A chain of four pfet_01v8 (w=0.42 l=15) with its gates on PD pulls sense up with 0.3 to 0.5 uA, and an NMOS that copies the core branch current pulls it down. While the loop is off, sense rises and the start-up NMOS pulls the PMOS gate line down through R_su. Once the loop conducts, sense falls to a few millivolts and the start-up NMOS is off at any point of the ripple. The start-up branch current is read as I_su = (v(su_a) - v(su_b)) / R_su, with R_su = 47.6 kOhm at tt (51.9 kOhm at ss, 42.6 kOhm at ff). The testbenches use 47.6 kOhm at every corner.

out_hold is an lvt transmission gate (nfet w=2 l=0.35, pfet w=4 l=0.35) from OUT to REF, driven by PD and PDB.

## Testbenches

Each deck in this folder runs through `./run.sh DECK CORNER`, which writes the deck with the corner header into build/bias/CORNER/ and prints its RESULT lines. The run fails when a deck finds the bias dead (IB1 outside 1 to 5 uA). Every output is loaded with a diode-connected nfet_01v8_lvt (w=2 l=2), PD and PDB with 100 fF each, and PDIN is driven through 1 kOhm with 2 ns edges.

| Deck | What it runs |
|---|---|
| startup | VDD ramp from 0 in 1 us and in 1 ms with PD low, IB1 and IB2 after the ramp, the time IB1 enters its 5 % band, I_su |
| release | power-on with PD high, PD released at 20 us, power-down current of bias and out_hold, time from release until IB1 stays within 5 % |
| ripple | 200 mV peak at 13.56 MHz on VDD from 20 us, mean IB1 over 60 whole periods against the 60 periods before, mean I_su, ripple at the gate lines |
| supply | IB1 at 1.62, 1.80 and 1.98 V with the corner's models |
| hold | on resistance with PD high, off leakage at OUT = 0.34, 0.90 and 1.46 V at the corner supply and 0.2 V below it |

## Results

Schematic simulations, ngspice, corners from `make corners`.

| Figure | tt | ss | ff |
|---|---|---|---|
| IB1 = IB2 (uA) | 2.51 | 1.93 | 3.26 |
| Bias supply current with outputs (uA) | 7.70 | 5.90 | 10.04 |
| IB1 slope against VDD, 1.62 to 1.98 V (%/V) | 8.4 | 10.8 | 7.0 |
| 1 us ramp, IB1 in its 5 % band after ramp start (us) | 3.27 | 3.50 | 3.01 |
| 1 ms ramp, IB1 in its 5 % band after ramp start (us) | 693 | 757 | 651 |
| PD release to IB1 within 5 % (us) | 2.49 | 2.69 | 2.28 |
| Mean IB1 shift with 200 mV ripple (%) | -0.09 | -0.13 | -0.07 |
| Mean I_su, no ripple / ripple (pA) | 0.10 / 0.10 | 0.0002 / 0.000 | 3.5 / 3.5 |
| Power-down current, bias (nA) | 0.08 | 0.04 | 2.84 |
| Power-down current, out_hold (nA) | 0.002 | 0.001 | 0.003 |
| out_hold on resistance at OUT = REF (kOhm) | 1.8 | 5.6 | 1.3 |
| out_hold off leakage at OUT = 1.46 V, VDD 0.2 V low (pA) | 37 | 3.4 | 148 |

The 1 ms ramp brings IB1 into its band before the ramp ends, near VDD = 1.25 V. The source-gate ripple of the mirror is 15 to 21 mV peak to peak, and the sense node stays below 11 mV at every corner with the ripple applied. The other off-leakage figures of out_hold are near 1 pA, which is the simulator's gmin floor.

## Other runs

- Without the start-up NMOS, the 1 us ramp, the 1 ms ramp and the PD release all leave IB1 below 2 nA at tt, and the decks report a dead bias.
- At ss with 85 C, and at ff with 1.62 V (85 C and -40 C), the startup, release and ripple decks give IB1 of 2.38, 3.18 and 2.60 uA, release times of 2.3 to 3.0 us, ripple shifts of -0.08 to -0.13 % and I_su below 2 pA.
- With the op-amp's own IBIAS diode (nfet_01v8 w=4 l=2) and about 200 um2 of mirror gates on each output, the ss and ff figures change by less than 0.2 %.
- Asserting PD after start-up at ff brings IB1 to 0.6 nA and the bias supply current to 2.8 nA.

## Open points

- No mismatch run has been made. A unit mirror device has about 32 um2, so the IB1 spread will be a few percent.
- IB1 spans 1.93 to 3.26 uA over the corners, the usual spread of a beta multiplier with a poly resistor.
- The start-up pull-up draws 0.3 to 0.5 uA in normal operation.
