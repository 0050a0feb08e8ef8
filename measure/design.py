from measure.waveform import MeasureError

GAIN = 10.0   # 1 + R4/R3

# Live VDD current, uA, least and greatest over 1.62 to 1.98 V, -40 to 85 C, tt/ss/ff with the
# passives high or low (supply bench on the schematic). The bias resistor sets it, not the MOS corner.
IDD_LIVE_UA = (202.0, 352.0)

# A macro whose bias never started draws leakage only, at most 43 uA (ff, 85 C, 1.62 V). The bounds
# sit wide of the live range and hold at any corner, named or not.
IDD_ALIVE_UA = (0.5 * IDD_LIVE_UA[0], 1.5 * IDD_LIVE_UA[1])


def check_alive(idd_amps, corner=None, where="final window"):
    """Refuse a macro whose supply current lies outside the live bounds."""
    low, high = IDD_ALIVE_UA
    measured = idd_amps * 1e6
    if not low <= measured <= high:
        at = f" at {corner}" if corner else ""
        raise MeasureError(
            f"macro not alive{at}: mean VDD current {measured:.4g} uA in the {where}, "
            f"outside the live bounds {low:g} to {high:g} uA"
        )
