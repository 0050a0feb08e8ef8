import sys

from devices import MET3, Canvas, Fingers
from ncff_opamp import BAND_GAP, Module, draw_band, draw_stubs, draw_tracks

RISER = 0.4
PAD = 1.2           # signal pad
SUPPLY_PAD = 2.4    # VDD and VSS pad



def main(path):
    canvas = Canvas("out_hold")
    stubs, tracks = [], {}

    # TRANSMISSION GATE
    switch_n = Module("switch_n", a=[Fingers("nfet_lvt", 0.35, 2, ["PD"], ["OUT", "REF"])])
    switch_p = Module("switch_p", a=[Fingers("pfet_lvt", 0.35, 4, ["PDB"], ["OUT", "REF"])])
    y = 0.0
    for index, modules in enumerate([[switch_n], [switch_p]]):
        y = draw_band(canvas, index, modules, y, stubs, tracks) + BAND_GAP

    # RISERS AND PADS
    riser_x = {"VSS": 1.2, "OUT": 3.3, "REF": 5.1, "PD": 6.9, "PDB": 8.7, "VDD": 10.8}
    draw_stubs(canvas, stubs, tracks)
    draw_tracks(canvas, stubs, tracks, riser_x)
    extent = canvas.cell.dbbox()
    bottom, top = extent.bottom - 0.5, extent.top + 1.5
    for net, x in riser_x.items():
        ys = [ty for (_, _, name), ty in tracks.items() if name == net]
        if net in ("VDD", "VSS"):
            canvas.box(MET3, x - RISER / 2, bottom, x + RISER / 2, max(ys) + 0.2)
            canvas.port_pad(net, x - SUPPLY_PAD / 2, bottom, x + SUPPLY_PAD / 2, bottom + SUPPLY_PAD)
        else:
            canvas.box(MET3, x - RISER / 2, min(ys) - 0.2, x + RISER / 2, top)
            canvas.port_pad(net, x - PAD / 2, top - PAD, x + PAD / 2, top)
    canvas.layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
