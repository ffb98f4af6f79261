import functools
import os
import re
import subprocess

import numpy as np
import pytest

from conftest import ROOT

RIN = 18e3
CIN = 180e-15
TOLERANCE = 1e-2


@functools.lru_cache(maxsize=None)
def bench(q=None):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    cases = ROOT / "tests" / "cases"
    command = ["tclsh", str(ROOT / "bench" / "match.tcl"),
               "-dir", str(ROOT / "build" / "tests" / f"swept_hand_{q}"),
               "-netlist", str(cases / "rc_fixed.spice"), "-cell", "rc_fixed",
               "-header", str(cases / "plain_header.spice"), "-fixed", f"{RIN!r} {CIN!r}"]
    if q is not None:
        command += ["-q", str(q)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment)
    assert done.returncode == 0, f"match bench on the fixed load: {done.stderr.strip()}"
    figures = {}
    for line in done.stdout.splitlines():
        found = re.match(r"(\w+) = (\S+)", line)
        if found:
            figures[found.group(1)] = float(found.group(2))
    return figures


# the coil as admittance coefficients of x = 1/(omega L1): G = Gin + a x, B = omega Cin - b x
def series_form(q):
    return q / (q * q + 1), q * q / (q * q + 1)


def exchanged_form(q):
    # the series loss wL/Q placed across the coil
    return q, 1.0


def powers(x, rin, cin, q, rs, omega, form):
    a, b = form(q)
    g = 1 / rin + a * x
    bb = omega * cin - b * x
    d = g * g + bb * bb
    network = 4 * rs * g * d / (rs * d + g) ** 2
    return np.where(bb < 0, network / rin / g, 0.0), np.where(bb < 0, network, 0.0)


# stationary points of the delivered share from a cubic in x, the largest one kept
def best_coil(rin, cin, q, rs, omega, form=series_form, target=0):
    a, b = form(q)
    g = np.poly1d([a, 1 / rin])
    bb = np.poly1d([-b, omega * cin])
    d = g * g + bb * bb
    if target == 0:
        # d/dx of d / (rs d + g)^2 is zero where d' (rs d + g) = 2 d (rs d' + g')
        cubic = d.deriv() * (rs * d + g) - 2 * d * (rs * d.deriv() + g.deriv())
    else:
        # the same for the network's share g d / (rs d + g)^2
        top = g * d
        cubic = top.deriv() * (rs * d + g) - 2 * top * (rs * d.deriv() + g.deriv())
    roots = [root.real for root in cubic.roots if abs(root.imag) < 1e-9 * abs(root) and root.real > 0]
    values = [powers(x, rin, cin, q, rs, omega, form)[target] for x in roots]
    return 1 / (omega * roots[int(np.argmax(values))])


def conditions():
    figures = bench()
    return figures["coil_q"], figures["rs_ohm"], 2 * np.pi * figures["f_rf"]


def test_swept_l1_against_closed_form():
    q, rs, omega = conditions()
    closed = best_coil(RIN, CIN, q, rs, omega)
    swept = bench()["swept_l1"]
    assert abs(swept / closed - 1) <= TOLERANCE, f"swept {swept:.5g} H, closed form {closed:.5g} H"


def test_swept_l1_at_another_q():
    # the q of the option reaches the engine's loss resistor, not only the tool
    figures = bench(20)
    assert figures["coil_q"] == 20
    closed = best_coil(RIN, CIN, 20, figures["rs_ohm"], 2 * np.pi * figures["f_rf"])
    swept = figures["swept_l1"]
    assert abs(swept / closed - 1) <= TOLERANCE, f"swept {swept:.5g} H, closed form {closed:.5g} H at Q 20"


def test_closed_form_is_the_grid_peak():
    q, rs, omega = conditions()
    closed = best_coil(RIN, CIN, q, rs, omega)
    coils = closed * np.linspace(0.5, 1.5, 20001)
    share = powers(1 / (omega * coils), RIN, CIN, q, rs, omega, series_form)[0]
    assert abs(coils[int(np.argmax(share))] / closed - 1) < 1e-3


@pytest.mark.parametrize("name, rin, form, target", [
    ("rin from va^2/pin, a factor of 2", RIN / 2, series_form, 0),
    ("rin from 2 va^2/pin", 2 * RIN, series_form, 0),
    ("series and parallel loss exchanged", RIN, exchanged_form, 0),
    ("power into the network, not the load", RIN, series_form, 1),
])
def test_planted_errors_move_the_coil(name, rin, form, target):
    q, rs, omega = conditions()
    # a grid, because with the loss across the coil the peak sits at the resonance, where no root lies
    coils = best_coil(RIN, CIN, q, rs, omega) * np.logspace(-2, 1, 300001)
    share = powers(1 / (omega * coils), rin, CIN, q, rs, omega, form)[target]
    planted = coils[int(np.argmax(share))]
    swept = bench()["swept_l1"]
    assert abs(swept / planted - 1) > TOLERANCE, f"{name}: {planted:.5g} H lies within 1% of the swept {swept:.5g} H"
