# Supply rectification in the op-amps

With 200 mV peak at 13.56 MHz on the VDD pin, each op-amp rectifies part of the ripple into a DC shift at its input. The emi bench prints A1's and A2's own input-referred shifts, and the macro's figure is their difference (A2 - A1). We ran the emi bench on variants of the cells, each change applied to both op-amps, to find what sets each op-amp's shift and the difference at tt, ss and ff.

## Runs

`make mechanism` writes every variant from the cells as they are, runs the emi bench on each at tt, ss and ff (`signoff sim design/mechanism.toml emi --corner CORNER --schematic -D variant=VARIANT --out build/signoff/mechanism.VARIANT`), two runs at a time with one ngspice thread each, and prints the table to build/mechanism.md with a log for every run. It ran on 2026-12-24 on commit 1093c31. The working tree carried uncommitted changes, among them these run files, but cells/, the emi bench and its measurement were as committed. The 15 runs took 108 s of wall time on a machine shared with other jobs.

Every figure here is from the schematic of every cell, both op-amps included. The extracted op-amp cannot take these netlist changes, so the baseline was run on the schematic too.

| Variant | Change in both op-amps |
|---|---|
| baseline | none |
| quiet_driver | The mirror (XM3, XM4), the three Cn1 plates, the driver XM6 and a copy of the header XMH that feeds XM6 alone are moved onto a node held at the corner's VDD by an ideal source inside the op-amp, with no ripple. |
| ideal_tail | XM5 is replaced by an ideal DC current source of XM5's operating current at that corner. |
| out_capacitor | An ideal 9.7 pF is added from OUT to VSS inside the macro, beside the bench's 10 pF load. |

In quiet_driver, XM18 stays on the original header from VDD, because its gate (fa) follows VDD through XM14 and a quiet source would put the ripple on its source-gate voltage. The power-down clamps and the wake-up switches on n1 and m1 are off and stay on VDD.

The ideal tail's current comes from an operating-point run of the baseline at the emi bench's DC conditions (tail bench, `signoff sim design/mechanism.toml tail --corner CORNER --schematic -D variant=baseline`). It is 1.861 uA at tt, 1.377 uA at ss and 2.481 uA at ff, the same in A1 and A2 to four digits. Because it changes with the corner, this variant is written once for each corner, and run as `-D variant=ideal_tail.CORNER`.

The baseline variant reproduces the sign-off configuration. At tt, `signoff sim signoff/leeshift.toml emi --corner tt --schematic` printed the same three figures as the baseline run to every digit. This check was made at tt only.

## Results

Input-referred shifts in uV and the 13.56 MHz ripple on OUT and V1 in mV peak, over the emi measurement's end window. Each row is one emi run on the schematic, logged as build/mechanism/logs/emi.VARIANT.CORNER.log.

| Variant | Corner | A1 | A2 | Macro | OUT ripple | V1 ripple |
|---|---|---|---|---|---|---|
| baseline | tt | -25.93 | -30.86 | -4.92 | 5.80 | 5.24 |
| baseline | ss | -35.33 | -38.53 | -3.20 | 5.59 | 4.89 |
| baseline | ff | -19.11 | -23.04 | -3.93 | 5.15 | 5.04 |
| quiet_driver | tt | +2.24 | +3.10 | +0.86 | 2.28 | 1.45 |
| quiet_driver | ss | +3.43 | +4.92 | +1.49 | 2.48 | 1.50 |
| quiet_driver | ff | -0.86 | -0.18 | +0.67 | 2.16 | 1.41 |
| ideal_tail | tt | -33.16 | -39.12 | -5.96 | 5.86 | 5.26 |
| ideal_tail | ss | -44.61 | -48.27 | -3.65 | 5.67 | 4.91 |
| ideal_tail | ff | -24.50 | -29.49 | -4.99 | 5.21 | 5.06 |
| out_capacitor | tt | -25.93 | -29.14 | -3.20 | 2.91 | 5.23 |
| out_capacitor | ss | -35.41 | -37.31 | -1.90 | 2.83 | 4.90 |
| out_capacitor | ff | -19.06 | -21.58 | -2.53 | 2.57 | 5.02 |

## What the runs show

On the schematic, every baseline shift is negative, and A2's is larger than A1's by 3.2 to 4.9 uV, which is the macro's figure. The extracted op-amps give positive figures at vid = 0 in the limit-case runs (`make limit-cases`, emi_vid, A1 +54.1, A2 +58.0 and macro +3.95 uV at tt), whose macro figures are listed in Verification notes, section Limit cases. These runs were not made on the extracted netlist and do not explain that difference.

The driver loop sets most of each op-amp's shift at every corner. With the mirror, Cn1 and the driver on a quiet supply, A1's shift falls 10 to 22 times and A2's 8 to 128 times, to at most 5 uV, and changes sign at tt and ss. The same change also cuts V1's ripple 3.3 to 3.6 times and OUT's 2.1 to 2.5 times, because the driver no longer follows VDD. The shift falls much further than the ripple at the pair's inputs, so the pair's current ripple fell too. The run silences the loop as a whole, so it does not split that current ripple between the drain ripple of n1 and m1 and any other path inside the loop.

The tail works against the main path at every corner. With an ideal tail, each op-amp's shift grows by 25 to 28 % while the ripple on OUT and V1 moves by under 1.5 %, and the macro's figure grows by 14 to 27 %.

OUT's ripple acts on A2 alone. The extra 9.7 pF halves OUT's ripple at every corner (its phase moves by at most 3.4 degrees) and leaves V1's unchanged. A1's shift moves by at most 0.08 uV, and A2's moves towards zero by 1.72 uV at tt, 1.22 uV at ss and 1.46 uV at ff. If A2's shift is linear in OUT's ripple, OUT's share of the baseline is about twice that change. The table below is worked from the baseline and out_capacitor runs above, on the schematic.

| Corner | Macro (uV) | OUT's share (uV) | Share of the macro | Rest (uV) |
|---|---|---|---|---|
| tt | -4.92 | -3.44 | 70 % | -1.48 |
| ss | -3.20 | -2.44 | 76 % | -0.76 |
| ff | -3.93 | -2.92 | 74 % | -1.01 |

The rest, 0.8 to 1.5 uV, is a difference between the op-amps that does not come from OUT's ripple. These runs do not identify it. The lead capacitor across R2 is one difference between the two feedback nodes, since only FB1 has it. When it was added, A1's own shift at tt moved from -28.3 to -25.9 uV (emi bench on the schematic, Design failures, section A1 margin at ff and -40 C).

## Against the earlier tt finding

The earlier runs were made at tt on the schematic before the lead capacitor was added.

- The driver loop, whose n1 and m1 follow VDD by design, still sets most of each op-amp's shift, now at tt, ss and ff alike.
- The tail's admittance still works against it at all three corners, so an ideal tail makes the shift larger.
- OUT's ripple still acts on A2's pair alone, through FB2 = 0.9 V1 + 0.1 OUT against FB1 = 0.9 V1 + 0.1 REF.
- The macro's figure is no longer OUT's ripple alone. OUT's share is about 70 to 76 %, and a further 0.8 to 1.5 uV comes from elsewhere.
- On the schematic, the sign did not change with the lead capacitor. Before it, the tt shifts were A1 -28.3, A2 -30.7 and macro -2.35 uV (emi bench on the schematic, Design failures, section A1 margin at ff and -40 C), and they are now -25.9, -30.9 and -4.92 uV. The positive figures belong to the extracted op-amps.
- That nearly all of each shift is the input pair's product term was not tested here, because no run isolates that term.

## What was not run

- Any variant on the extracted op-amp.
- A split of the driver loop's current ripple between n1, m1 and the driver, which would need a silencing that is not a whole loop.
- A run to find the 0.8 to 1.5 uV of the macro's figure that is not OUT's ripple.
- Other input voltages than vid = 0, and mismatch samples.
