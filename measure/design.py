from measure.waveform import MeasureError

GAIN = 10.0   # 1 + R4/R3

# VDD current of the macro at each corner, uA, from the supply bench on the schematic
IDD_DESIGN_UA = {"tt": 267.0, "ss": 211.0, "ff": 338.0}


def design_idd_ua(corner):
    if corner not in IDD_DESIGN_UA:
        known = ", ".join(IDD_DESIGN_UA)
        raise MeasureError(f"no design supply current for corner '{corner}' (known: {known})")
    return IDD_DESIGN_UA[corner]


def check_alive(idd_amps, corner, where="final window"):
    """Refuse a macro whose supply current is outside 0.5 to 1.5 times its design value."""
    design = design_idd_ua(corner)
    measured = idd_amps * 1e6
    if not 0.5 * design <= measured <= 1.5 * design:
        raise MeasureError(
            f"macro not alive: mean VDD current {measured:.4g} uA in the {where}, "
            f"outside 0.5 to 1.5 times the {design:g} uA design value at {corner}"
        )
