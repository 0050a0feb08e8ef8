"""Tabulates the device sweep at fixed gm/Id: density per square, gate voltage, vdsat."""
import sys

import numpy as np

out, corner, width = sys.argv[1], sys.argv[2], float(sys.argv[3])
devices, lengths = sys.argv[4].split(), sys.argv[5].split()
targets = [22, 18, 14, 10]

print(f"corner {corner}, |vds| = 0.45 V, vbs = 0, W = {width:g} um")
print("device            L   gm/Id  I/sq(nA)   |vgs|(V)  vdsat(V)  vth(V)")
for dev in devices:
    for l in lengths:
        name = f"{dev}_{l.replace('.', 'p')}"
        data = np.loadtxt(f"{out}/{corner}_{name}.txt")
        vgs, ids, gm, vdsat, vth = data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7]
        ratio = gm / np.maximum(ids, 1e-18)
        squares = width / float(l)
        for target in targets:
            idx = np.where((ratio[:-1] >= target) & (ratio[1:] < target))[0]
            if len(idx) == 0:
                continue
            k = idx[-1]
            print(f"{dev:16s} {l:>3s}  {target:5d}  {ids[k] / squares * 1e9:8.1f}  "
                  f"{vgs[k]:8.3f}  {vdsat[k]:8.3f}  {vth[k]:6.3f}")

off = {}
with open(f"{out}/sweep_{corner}.log") as log:
    for line in log:
        if line.startswith("off_"):
            name, value = line.split("=")
            off[name.strip()[4:]] = float(value)
print(f"corner {corner}, off current at vgs = 0, |vds| = VDD - REF, nA a square")
for dev in devices:
    cells = []
    for l in lengths:
        cells.append(f"L={l}: {off[dev + '_' + l.replace('.', 'p')]:.3g}")
    print(f"{dev:16s} " + "  ".join(cells))
