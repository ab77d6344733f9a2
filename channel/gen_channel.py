"""Write channel/channel.spice, the coupled RLGC ladder of the board channel."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

Z0 = 40.0
DELAY_PER_MM = 6.5e-12
LENGTH_MM = 60.0
SECTIONS = 20
R_DC_PER_MM = 0.05
TAN_DELTA = 0.02
INDUCTIVE_COUPLING = 0.10
CAPACITIVE_COUPLING = 0.05

PACKAGE_C = 0.25e-12
PACKAGE_L = 1.0e-9
PACKAGE_R = 0.1

LOSS_TARGET_DB = 8.0
LOSS_FREQUENCY = 800e6

SKIN_BAND = (10e6, 10e9)
SKIN_BRANCHES = 3
DIELECTRIC_BAND = (200e6, 5e9)
DIELECTRIC_BRANCHES = 2

DQ_LINES = ["agg_a", "dq", "agg_b"]
DQ_NEIGHBOURS = [(0, 1), (1, 2)]
DQS_LINES = ["t", "c"]
DQS_NEIGHBOURS = [(0, 1)]


@dataclass
class SkinFit:
    poles: np.ndarray
    weights: np.ndarray
    max_error: float
    rms_error: float


@dataclass
class DielectricFit:
    time_constants: np.ndarray
    weights: np.ndarray
    max_error: float
    rms_error: float


@dataclass
class Section:
    r_dc: float
    inductance: float
    capacitance: float
    skin_r: np.ndarray
    skin_l: np.ndarray
    dielectric_r: np.ndarray
    dielectric_c: np.ndarray


def skin_basis(freq, poles):
    x = np.asarray(freq)[:, None] / poles[None, :]
    return x**2 / (1 + x**2)


def fit_skin(band=SKIN_BAND, branches=SKIN_BRANCHES):
    # geometric poles, weights by least squares on the relative error
    freq = np.logspace(math.log10(band[0]), math.log10(band[1]), 301)
    target = np.sqrt(freq)
    best = None
    for first in np.linspace(6.5, 8.5, 81):
        for step in np.linspace(0.5, 1.6, 89):
            poles = 10 ** (first + step * np.arange(branches))
            basis = skin_basis(freq, poles) / target[:, None]
            weights = np.linalg.lstsq(basis, np.ones_like(freq), rcond=None)[0]
            if np.any(weights <= 0):
                continue
            error = basis @ weights - 1
            peak = float(np.max(np.abs(error)))
            if best is None or peak < best.max_error:
                best = SkinFit(poles, weights, peak, float(np.sqrt(np.mean(error**2))))
    return best


def dielectric_basis(freq, time_constants):
    wt = 2 * np.pi * np.asarray(freq)[:, None] * time_constants[None, :]
    return wt / (1 + wt**2)


def fit_dielectric(band=DIELECTRIC_BAND, branches=DIELECTRIC_BRANCHES):
    freq = np.logspace(math.log10(band[0]), math.log10(band[1]), 201)
    best = None
    for first in np.linspace(-12.5, -8.0, 91):
        for step in np.linspace(0.3, 2.5, 45):
            time_constants = 10 ** (first + step * np.arange(branches))
            basis = dielectric_basis(freq, time_constants)
            weights = np.linalg.lstsq(basis, np.ones_like(freq), rcond=None)[0]
            if np.any(weights <= 0):
                continue
            error = basis @ weights - 1
            peak = float(np.max(np.abs(error)))
            if best is None or peak < best.max_error:
                best = DielectricFit(time_constants, weights, peak,
                                     float(np.sqrt(np.mean(error**2))))
    return best


def make_section(r_s, skin, dielectric):
    # the nominal impedance and delay hold at high frequency only. the internal inductance that
    # comes with the fitted skin resistance raises |z0| to about 61 ohm at 800 MHz.
    length = LENGTH_MM / SECTIONS
    inductance = Z0 * DELAY_PER_MM * length
    capacitance = DELAY_PER_MM / Z0 * length
    skin_r = r_s * length * skin.weights
    skin_l = skin_r / (2 * np.pi * skin.poles)
    dielectric_c = TAN_DELTA * capacitance * dielectric.weights
    dielectric_r = dielectric.time_constants / dielectric_c
    return Section(R_DC_PER_MM * length, inductance, capacitance,
                   skin_r, skin_l, dielectric_r, dielectric_c)


def series_impedance(freq, section):
    s = 2j * np.pi * freq
    skin = np.sum(section.skin_r * s * section.skin_l
                  / (section.skin_r + s * section.skin_l))
    return section.r_dc + skin


def dielectric_admittance(freq, section):
    s = 2j * np.pi * freq
    return np.sum(s * section.dielectric_c / (1 + s * section.dielectric_r * section.dielectric_c))


def neighbour_count(lines, neighbours):
    count = [0] * len(lines)
    for i, j in neighbours:
        count[i] += 1
        count[j] += 1
    return count


def series_abcd(z):
    n = len(z)
    m = np.eye(2 * n, dtype=complex)
    m[:n, n:] = z
    return m


def shunt_abcd(y):
    n = len(y)
    m = np.eye(2 * n, dtype=complex)
    m[n:, :n] = y
    return m


def line_abcd(freq, section, lines, neighbours):
    """Cascade of the coupled ladder from near to far end, packages included."""
    n = len(lines)
    s = 2j * np.pi * freq
    coupled_l = INDUCTIVE_COUPLING * section.inductance
    coupled_c = CAPACITIVE_COUPLING * section.capacitance
    counts = neighbour_count(lines, neighbours)

    z = np.eye(n, dtype=complex) * (series_impedance(freq, section) + s * section.inductance)
    y = np.zeros((n, n), dtype=complex)
    for i in range(n):
        ground_c = section.capacitance - counts[i] * coupled_c
        y[i, i] = s * ground_c + dielectric_admittance(freq, section)
    for i, j in neighbours:
        z[i, j] = z[j, i] = s * coupled_l
        y[i, i] += s * coupled_c
        y[j, j] += s * coupled_c
        y[i, j] = y[j, i] = -s * coupled_c

    package_y = np.eye(n) * s * PACKAGE_C
    package_z = np.eye(n) * (PACKAGE_R + s * PACKAGE_L)
    package = shunt_abcd(package_y) @ series_abcd(package_z) @ shunt_abcd(package_y)

    total = package @ shunt_abcd(y / 2)
    for index in range(SECTIONS):
        total = total @ series_abcd(z)
        total = total @ shunt_abcd(y / 2 if index == SECTIONS - 1 else y)
    return total @ package


def far_end_waves(abcd, driven, z_ref=Z0):
    """S parameters from the driven near port to every far port, all ports in z_ref."""
    n = len(abcd) // 2
    a, b = abcd[:n, :n], abcd[:n, n:]
    c, d = abcd[n:, :n], abcd[n:, n:]
    load = np.eye(n) / z_ref
    source = np.zeros(n)
    source[driven] = 1.0
    system = a + b @ load + z_ref * (c + d @ load)
    return 2 * np.linalg.solve(system, source)


def insertion_loss_db(freq, section, lines=DQ_LINES, neighbours=DQ_NEIGHBOURS, victim=1):
    s21 = far_end_waves(line_abcd(freq, section, lines, neighbours), victim)[victim]
    return -20 * math.log10(abs(s21))


def solve_r_s(skin, dielectric, target_db=LOSS_TARGET_DB):
    low, high = 0.0, 1e-3
    for _ in range(80):
        middle = 0.5 * (low + high)
        loss = insertion_loss_db(LOSS_FREQUENCY, make_section(middle, skin, dielectric))
        if loss < target_db:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def number(value):
    return f"{value:.6g}"


def ladder_lines(lines, neighbours, section):
    counts = neighbour_count(lines, neighbours)
    coupled_c = CAPACITIVE_COUPLING * section.capacitance
    out = []

    # packages
    for name in lines:
        out.append(f"cpkg_{name}_near {name}_near gnd {number(PACKAGE_C)}")
        out.append(f"lpkg_{name}_near {name}_near {name}_pn {number(PACKAGE_L)}")
        out.append(f"rpkg_{name}_near {name}_pn {name}_0 {number(PACKAGE_R)}")
        out.append(f"cpkg_{name}_0 {name}_0 gnd {number(PACKAGE_C)}")
        out.append(f"cpkg_{name}_{SECTIONS} {name}_{SECTIONS} gnd {number(PACKAGE_C)}")
        out.append(f"rpkg_{name}_far {name}_{SECTIONS} {name}_pf {number(PACKAGE_R)}")
        out.append(f"lpkg_{name}_far {name}_pf {name}_far {number(PACKAGE_L)}")
        out.append(f"cpkg_{name}_far {name}_far gnd {number(PACKAGE_C)}")

    for index in range(SECTIONS + 1):
        scale = 0.5 if index in (0, SECTIONS) else 1.0
        out.append("")
        out.append(f"* node {index}")

        # shunt and dielectric loss
        for line, name in enumerate(lines):
            node = f"{name}_{index}"
            ground_c = scale * (section.capacitance - counts[line] * coupled_c)
            out.append(f"c_{node} {node} gnd {number(ground_c)}")
            for branch, (r, c) in enumerate(zip(section.dielectric_r, section.dielectric_c), 1):
                out.append(f"rdiel{branch}_{node} {node} {node}_d{branch} {number(r / scale)}")
                out.append(f"cdiel{branch}_{node} {node}_d{branch} gnd {number(c * scale)}")
        for i, j in neighbours:
            out.append(f"cm_{lines[i]}_{lines[j]}_{index} {lines[i]}_{index} {lines[j]}_{index} "
                       f"{number(scale * coupled_c)}")
        if index == SECTIONS:
            break

        # series and skin loss
        section_index = index + 1
        out.append(f"* section {section_index}")
        for name in lines:
            start, end = f"{name}_{index}", f"{name}_{section_index}"
            chain = [start] + [f"{end}_s{k}" for k in range(SKIN_BRANCHES + 1)] + [end]
            out.append(f"r_{end} {chain[0]} {chain[1]} {number(section.r_dc)}")
            out.append(f"l_{end} {chain[1]} {chain[2]} {number(section.inductance)}")
            for branch in range(SKIN_BRANCHES):
                a, b = chain[branch + 2], chain[branch + 3]
                out.append(f"rskin{branch + 1}_{end} {a} {b} {number(section.skin_r[branch])}")
                out.append(f"lskin{branch + 1}_{end} {a} {b} {number(section.skin_l[branch])}")
        for i, j in neighbours:
            out.append(f"k_{lines[i]}_{lines[j]}_{section_index} l_{lines[i]}_{section_index} "
                       f"l_{lines[j]}_{section_index} {number(INDUCTIVE_COUPLING)}")
    return out


def render(section, r_s, skin, dielectric, loss_db):
    length = LENGTH_MM / SECTIONS
    out = [
        "* generated by channel/gen_channel.py, do not edit",
        f"* {Z0:g} ohm, {DELAY_PER_MM * 1e12:g} ps/mm, {LENGTH_MM:g} mm in {SECTIONS} sections "
        f"of {length:g} mm",
        f"* r_dc {R_DC_PER_MM:g} ohm/mm, r_s {r_s:.4e} ohm/mm/sqrt(Hz), tan delta {TAN_DELTA:g}",
        f"* skin fit {SKIN_BAND[0] / 1e6:g} MHz to {SKIN_BAND[1] / 1e9:g} GHz, "
        f"max error {100 * skin.max_error:.1f} %, rms {100 * skin.rms_error:.1f} %",
        f"* dielectric fit {DIELECTRIC_BAND[0] / 1e6:g} MHz to {DIELECTRIC_BAND[1] / 1e9:g} GHz, "
        f"max error {100 * dielectric.max_error:.1f} %, rms {100 * dielectric.rms_error:.1f} %",
        f"* insertion loss {loss_db:.3f} dB at {LOSS_FREQUENCY / 1e6:g} MHz, 40 ohm ports",
        "* ngspice joins a node named gnd to the global ground, so the last port is always node 0",
        "",
        ".subckt dq_channel agg_a_near dq_near agg_b_near agg_a_far dq_far agg_b_far gnd",
    ]
    out += ladder_lines(DQ_LINES, DQ_NEIGHBOURS, section)
    out += [".ends dq_channel", "", ".subckt dqs_channel t_near c_near t_far c_far gnd"]
    out += ladder_lines(DQS_LINES, DQS_NEIGHBOURS, section)
    out += [".ends dqs_channel", ""]
    return "\n".join(out)


def build():
    skin = fit_skin()
    dielectric = fit_dielectric()
    r_s = solve_r_s(skin, dielectric)
    section = make_section(r_s, skin, dielectric)
    loss_db = insertion_loss_db(LOSS_FREQUENCY, section)
    return section, r_s, skin, dielectric, loss_db


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", "--out", type=Path,
                        default=Path(__file__).resolve().parent / "channel.spice")
    args = parser.parse_args(argv)

    section, r_s, skin, dielectric, loss_db = build()
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(render(section, r_s, skin, dielectric, loss_db))

    print(f"r_dc = {R_DC_PER_MM:g} ohm/mm")
    print(f"r_s = {r_s:.4e} ohm/mm/sqrt(Hz)")
    print(f"skin poles = {', '.join(f'{p / 1e6:.4g}' for p in skin.poles)} MHz")
    print(f"skin fit error = {100 * skin.max_error:.2f} % max, {100 * skin.rms_error:.2f} % rms")
    print(f"dielectric corners = "
          f"{', '.join(f'{1 / (2 * np.pi * t) / 1e6:.4g}' for t in dielectric.time_constants[::-1])} MHz")
    print(f"dielectric fit error = {100 * dielectric.max_error:.2f} % max, "
          f"{100 * dielectric.rms_error:.2f} % rms")
    print(f"target loss = {LOSS_TARGET_DB:g} dB at {LOSS_FREQUENCY / 1e6:g} MHz")
    print(f"computed loss = {loss_db:.4f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
