import math
from pathlib import Path

import numpy as np

from model import gain
from model.spice import ROOT, ModelError, printed

OPAMPS = ROOT / "benches" / "model" / "noise_opamps.sp"
MACRO = ROOT / "benches" / "model" / "noise_macro.sp"

SWEEP = "dec 20 0.1 100k"
SPOTS = (("1khz", 1e3), ("10khz", 10e3))
BANDS = (("lf", 0.1, 10.0), ("wide", 10.0, 100e3))
BOLTZMANN = 1.380649e-23
THERMAL_TOLERANCE = 0.02    # unit's noise power against 4kTR


# EQUATIONS

def thermal_psd(ohm, temp_c):
    return 4 * BOLTZMANN * (temp_c + 273.15) * ohm


def network_psd(unit_psd, units=gain.UNITS):
    """Input-referred noise power of R1 to R4 with ideal op-amps, each resistor a string of units.

    FB1, FB2 and V1 are held, so R2 and R3 reach OUT through R4/R3, R1 through (R4/R3)(R2/R1)
    and R4 directly. The sum is divided by the gain 1 + R4/R3.
    """
    n1, n2, n3, n4 = units
    to_out = n1 * (n4 / n3 * n2 / n1) ** 2 + n2 * (n4 / n3) ** 2 + n3 * (n4 / n3) ** 2 + n4
    return unit_psd * to_out / (1 + n4 / n3) ** 2


def macro_density(a1_density, a2_density, network):
    """Each op-amp's input noise reaches the macro's input at unity, independent of the other's and the network's."""
    return np.sqrt(np.asarray(a1_density) ** 2 + np.asarray(a2_density) ** 2 + network)


def density_at(frequency, density, spot):
    """Density at one frequency, interpolated on log-log axes."""
    frequency, density = checked(frequency, density)
    if not frequency[0] <= spot <= frequency[-1]:
        raise ModelError(f"{spot:g} Hz lies outside the spectrum ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    return float(np.exp(np.interp(np.log(spot), np.log(frequency), np.log(density))))


def band_rms(frequency, density, low, high):
    """RMS over low to high: the integral of density^2 df, taken as density^2 f over ln f by the trapezoid rule."""
    frequency, density = checked(frequency, density)
    if not (frequency[0] * (1 - 1e-9) <= low < high <= frequency[-1] * (1 + 1e-9)):
        raise ModelError(f"band {low:g} to {high:g} Hz does not lie in the spectrum "
                         f"({frequency[0]:g} to {frequency[-1]:g} Hz)")
    inside = frequency[(frequency > low) & (frequency < high)]
    points = np.concatenate(([low], inside, [high]))
    values = np.exp(np.interp(np.log(points), np.log(frequency), np.log(density)))
    integrand = values ** 2 * points
    logs = np.log(points)
    return math.sqrt(float(np.sum((integrand[1:] + integrand[:-1]) / 2 * np.diff(logs))))


def checked(frequency, density):
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency.size < 2 or frequency.shape != density.shape:
        raise ModelError("a spectrum needs at least two points and one density for each frequency")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ModelError("a spectrum holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ModelError("spectrum frequencies are not positive and increasing")
    if np.any(density <= 0):
        raise ModelError("a noise density is zero or negative")
    return frequency, density


def summary(frequency, density):
    """Spot densities in V/sqrt(Hz) and band RMS values in V, by name."""
    values = {name: density_at(frequency, density, spot) for name, spot in SPOTS}
    values.update({name: band_rms(frequency, density, low, high) for name, low, high in BANDS})
    return values


def read_spectrum(path):
    """Frequency and inoise_spectrum columns as ngspice wrdata writes them, with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or lines[0].split() != ["frequency", "inoise_spectrum"]:
        raise ModelError(f"{path}: the header is not 'frequency inoise_spectrum'")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != 2:
            raise ModelError(f"{path}: line {number} has {len(fields)} fields, not 2")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ModelError(f"{path}: line {number} holds something that is not a number") from None
    if len(rows) < 2:
        raise ModelError(f"{path}: fewer than two frequencies")
    data = np.array(rows)
    return checked(data[:, 0], data[:, 1])


# SIMULATIONS

def check_solver(context):
    # A header that selects KLU is refused, because .noise gives wrong results with KLU in this ngspice.
    if "klu" in context.header.read_text().lower():
        raise ModelError(f"{context.header} selects KLU, which .noise cannot use")


def noise_control(output, source, filename, run=1):
    """Control lines for the deck's run-th .noise. Each .noise makes a spectrum plot and then a totals plot."""
    return "\n".join([
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"noise v({output}) {source} {SWEEP}",
        f"setplot noise{2 * run - 1}",
        f"wrdata {filename} inoise_spectrum",
    ])


def unit_noise(context):
    """Resistance and output noise of one res_high_po unit fed by a current source, at 1 kHz."""
    width, length = gain.unit_geometry(context.netlist.read_text())
    body = "\n".join(["Iunit 0 a dc 0 ac 1", f"Xunit a 0 0 sky130_fd_pr__res_high_po w={width} l={length}",
                      "Vsense b 0 1", f"Xsense b 0 0 sky130_fd_pr__res_high_po w={width} l={length}"])
    control = "\n".join(["op", "let unit_ohm = -1/i(vsense)", "print unit_ohm", "noise v(a) iunit lin 1 1k 1k",
                         "setplot noise1", "let unit_density = onoise_spectrum", "print unit_density"])
    log = context.run("noise_unit", context.deck("leeshift model: noise of one resistor unit", body, control))
    values = printed(log, ["unit_ohm", "unit_density"], "resistor unit noise")
    expected = thermal_psd(values["unit_ohm"], context.temp)
    if not values["unit_ohm"] > 0 or abs(values["unit_density"] ** 2 / expected - 1) > THERMAL_TOLERANCE:
        raise ModelError(f"the resistor unit makes {values['unit_density']:.4g} V/sqrt(Hz) in .noise, "
                         f"not the {math.sqrt(max(expected, 0)):.4g} of 4kTR")
    return values["unit_ohm"], values["unit_density"] ** 2


def opamp_spectra(context, unit_ohm):
    """Input noise density of A1 and A2, each alone as a follower at its level in the macro."""
    body = gain.block_body(OPAMPS, unit_ohm)
    control = "\n".join(["op", noise_control("v1", "vin1", "noise_a1.dat"),
                         noise_control("out", "vin2", "noise_a2.dat", run=2)])
    context.run("noise_opamps", context.deck("leeshift model: noise of the op-amps alone", body, control))
    a1 = read_spectrum(context.folder / "noise_a1.dat")
    a2 = read_spectrum(context.folder / "noise_a2.dat")
    if a1[0].shape != a2[0].shape or not np.allclose(a1[0], a2[0], rtol=1e-9):
        raise ModelError("the two op-amps' noise spectra are not on the same frequencies")
    return a1[0], a1[1], a2[1]


def macro_spectrum(context):
    if not MACRO.is_file():
        raise ModelError(f"{MACRO} does not exist")
    control = "\n".join(["op", noise_control("out", "vinp", "noise_macro.dat")])
    context.run("noise_macro", context.deck("leeshift model: noise of the macro", MACRO.read_text(), control))
    return read_spectrum(context.folder / "noise_macro.dat")


def figures(context):
    check_solver(context)
    unit_ohm, unit_psd = unit_noise(context)
    frequency, a1, a2 = opamp_spectra(context, unit_ohm)
    network = network_psd(unit_psd)
    model = summary(frequency, macro_density(a1, a2, network))
    macro = summary(*macro_spectrum(context))
    opamp_spots = {"a1": summary(frequency, a1), "a2": summary(frequency, a2)}

    result = []
    for name, _ in SPOTS:
        result += [(f"noise_model_{name}_nv", 1e9 * model[name]), (f"noise_macro_{name}_nv", 1e9 * macro[name])]
    for name, _, _ in BANDS:
        result += [(f"noise_model_{name}_uv", 1e6 * model[name]), (f"noise_macro_{name}_uv", 1e6 * macro[name])]
    for opamp in ("a1", "a2"):
        result.append((f"noise_{opamp}_1khz_nv", 1e9 * opamp_spots[opamp]["1khz"]))
    result.append(("noise_network_nv", 1e9 * math.sqrt(network)))
    return result
