import functools
import json
import pathlib
import subprocess

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
POINTS = [(-15, 1e6, 50), (-20, 1e6, 10), (-5, 3e5, 100)]
LOSSLESS_TOLERANCE = 1e-3
LOSSY_TOLERANCE = 5e-3
OPTIMUM_TOLERANCE = 1e-2
ROUNDING = 1e-9
GRID = 4001
GOLDEN_STEPS = 60
GOLDEN = (np.sqrt(5.0) - 1) / 2


class ToolError(Exception):
    pass


@functools.lru_cache(maxsize=None)
def run_match(pav, rl, q=None):
    command = ["tclsh", str(ROOT / "bin" / "copump"), "match",
               "-device", "nfet_01v8_lvt", "-corner", "tt",
               "-pav", repr(pav), "-rl", repr(rl), "-n", "8",
               "-w", "10e-6", "-l", "0.15e-6"]
    if q is not None:
        command += ["-q", repr(q)]
    done = subprocess.run(command + ["-json"], cwd=ROOT, capture_output=True, text=True)
    return done.returncode, done.stdout, done.stderr


# a failed run is cached like a good one, so every test at that point sees the same failure
def match(pav, rl, q=None):
    code, output, errors = run_match(pav, rl, q)
    if code != 0:
        raise ToolError(f"copump match {pav} dBm into {rl:g} ohm, Q {q}: {errors.strip()}")
    return json.loads(output)


def angular(result):
    return 2 * np.pi * result["f"]


# circuit
def series_coil(omega, l1, r1):
    return r1 + 1j * omega * l1


def parallel_coil(omega, l1, r1):
    return 1 / (1 / r1 + 1 / (1j * omega * l1))


def shunt(omega, l1, r1, rin, cin, coil=series_coil):
    return 1 / (1 / coil(omega, l1, r1) + 1 / rin + 1j * omega * cin)


def impedance(answer, omega, coil=series_coil):
    node = shunt(omega, answer["l1"], answer["r1"], answer["rin"], answer["cin"], coil)
    return 1 / (1j * omega * answer["c1"]) + node


def circuit_powers(omega, rs, pav, l1, c1, r1, rin, cin, coil=series_coil):
    source = np.sqrt(8 * rs * pav)
    node = shunt(omega, l1, r1, rin, cin, coil)
    current = source / (rs + 1 / (1j * omega * c1) + node)
    va = np.abs(current * node)
    branch = coil(omega, l1, r1)
    delivered = np.abs(current) ** 2 * node.real / 2
    return {"p_rect": va ** 2 / (2 * rin),
            "p_coil": np.abs(va / branch) ** 2 * branch.real / 2,
            "p_reflected": pav - delivered}


# c1 cancels the reactance of the shunt, and an L1 whose shunt is not inductive counts as no power
def rectifier_power(omega, rs, pav, q, rin, cin, l1):
    r1 = omega * l1 / q
    reactance = shunt(omega, l1, r1, rin, cin).imag
    with np.errstate(divide="ignore"):
        c1 = 1 / (omega * reactance)
    power = circuit_powers(omega, rs, pav, l1, c1, r1, rin, cin)["p_rect"]
    return np.where(reactance > 0, power, 0.0)


def best_l1(omega, rs, pav, q, rin, cin, center):
    power = functools.partial(rectifier_power, omega, rs, pav, q, rin, cin)

    # grid in ln L1
    grid = np.linspace(np.log(center / 2), np.log(center * 2), GRID)
    index = int(np.argmax(power(np.exp(grid))))
    low = grid[max(index - 1, 0)]
    high = grid[min(index + 1, GRID - 1)]

    # golden section between the neighbours
    a = high - GOLDEN * (high - low)
    b = low + GOLDEN * (high - low)
    power_a = power(np.exp(a))
    power_b = power(np.exp(b))
    for _ in range(GOLDEN_STEPS):
        if power_a >= power_b:
            high, b, power_b = b, a, power_a
            a = high - GOLDEN * (high - low)
            power_a = power(np.exp(a))
        else:
            low, a, power_a = a, b, power_b
            b = low + GOLDEN * (high - low)
            power_b = power(np.exp(b))
    l1 = float(np.exp((low + high) / 2))
    return l1, float(power(l1))


# checks
def match_error(answer, omega, rs, coil=series_coil):
    z = impedance(answer, omega, coil)
    return abs(z.real / rs - 1), abs(z.imag) / rs


def matches(answer, omega, rs, tolerance, coil=series_coil):
    real, imaginary = match_error(answer, omega, rs, coil)
    return real <= tolerance and imaginary <= tolerance


def balance_error(answer, omega, pav, coil=series_coil):
    va = answer["va"]
    branch = coil(omega, answer["l1"], answer["r1"])
    coil_power = abs(va / branch) ** 2 * branch.real / 2
    return abs((coil_power + va ** 2 / (2 * answer["rin"])) / pav - 1)


def optimum_error(answer, omega, rs, pav, q):
    l1, power = best_l1(omega, rs, pav, q, answer["rin"], answer["cin"], answer["l1"])
    return abs(l1 / answer["l1"] - 1), power


def figure_errors(answer, omega, rs, pav):
    ours = circuit_powers(omega, rs, pav, answer["l1"], answer["c1"], answer["r1"],
                          answer["rin"], answer["cin"])
    return {key: abs(answer[key] / ours[key] - 1) for key in ours}


def total_error(answer, pav):
    return abs((answer["p_rect"] + answer["p_coil"] + answer["p_reflected"]) / pav - 1)


LOSSY = POINTS


# lossless
@pytest.mark.parametrize("pav, rl, q", POINTS)
def test_lossless_impedance(pav, rl, q):
    result = match(pav, rl)
    real, imaginary = match_error(result, angular(result), result["rs"])
    assert real <= LOSSLESS_TOLERANCE, f"Re Z off Rs by {real:.3g}"
    assert imaginary <= LOSSLESS_TOLERANCE, f"Im Z is {imaginary:.3g} Rs"


# matched
@pytest.mark.parametrize("pav, rl, q", LOSSY)
def test_matched_impedance(pav, rl, q):
    result = match(pav, rl, q)
    real, imaginary = match_error(result["matched"], angular(result), result["rs"])
    assert real <= LOSSY_TOLERANCE, f"Re Z off Rs by {real:.3g}"
    assert imaginary <= LOSSY_TOLERANCE, f"Im Z is {imaginary:.3g} Rs"


@pytest.mark.parametrize("pav, rl, q", LOSSY)
def test_matched_power(pav, rl, q):
    result = match(pav, rl, q)
    error = balance_error(result["matched"], angular(result), result["pav"])
    assert error <= LOSSY_TOLERANCE, f"coil and rectifier power off Pav by {error:.3g}"


# optimum
@pytest.mark.parametrize("pav, rl, q", LOSSY)
def test_optimum_l1(pav, rl, q):
    result = match(pav, rl, q)
    error, power = optimum_error(result, angular(result), result["rs"], result["pav"], q)
    assert error <= OPTIMUM_TOLERANCE, f"L1 of most power off the tool's by {error:.3g}"
    assert power >= result["matched"]["p_rect"] * (1 - ROUNDING)


@pytest.mark.parametrize("pav, rl, q", LOSSY)
def test_optimum_figures(pav, rl, q):
    result = match(pav, rl, q)
    errors = figure_errors(result, angular(result), result["rs"], result["pav"])
    for key, error in errors.items():
        assert error <= LOSSY_TOLERANCE, f"{key} off the circuit by {error:.3g}"


@pytest.mark.parametrize("pav, rl, q", LOSSY)
def test_optimum_total(pav, rl, q):
    result = match(pav, rl, q)
    assert total_error(result, result["pav"]) <= LOSSY_TOLERANCE


# planted errors
@pytest.mark.parametrize("pav, rl, q", POINTS)
def test_planted_l1_doubled(pav, rl, q):
    result = match(pav, rl)
    planted = dict(result, l1=2 * result["l1"])
    assert not matches(planted, angular(result), result["rs"], LOSSLESS_TOLERANCE)


@pytest.mark.parametrize("pav, rl, q", POINTS)
def test_planted_cin_flipped(pav, rl, q):
    result = match(pav, rl)
    planted = dict(result, cin=-result["cin"])
    assert not matches(planted, angular(result), result["rs"], LOSSLESS_TOLERANCE)


@pytest.mark.parametrize("pav, rl, q", [(-15, 1e6, 50), (-5, 3e5, 100)])
def test_planted_parallel_loss(pav, rl, q):
    result = match(pav, rl, q)
    omega = angular(result)
    matched = result["matched"]
    assert not matches(matched, omega, result["rs"], LOSSY_TOLERANCE, parallel_coil)
    assert balance_error(matched, omega, result["pav"], parallel_coil) > LOSSY_TOLERANCE


def test_planted_matched_as_optimum():
    result = match(-15, 1e6, 50)
    planted = dict(result, l1=result["matched"]["l1"])
    error, _ = optimum_error(planted, angular(result), result["rs"], result["pav"], 50)
    assert error > OPTIMUM_TOLERANCE
