import math

import mpmath
import numpy
import pytest

from rectifier import (Chain, high_means, high_means_reference, low_power, solve_single_high, solve_single_low,
                       solve_stage)

N = 8
W = 10e-6
L = 0.15e-6
TOLERANCE = 1e-3
POINTS = [(-20, 3e5), (-15, 1e6), (-12, 3e5), (-8, 1e6), (-5, 3e5)]

SINGLE_HIGH = POINTS
STAGE = [(set_name, pav, rl) for pav, rl in [(-35, 3e5), (-15, 1e6)] for set_name in ("low", "high")]

NATIVE_L = 0.5e-6
NATIVE_RUN = {"device": "nfet_03v3_nvt", "length": "0.5e-6", "params": "device/params/nfet_03v3_nvt_tt.tcl"}


def chain(params, pav, rl, form):
    return Chain(params, N, W, L, rl, pav, form)


def converged(reported, set_name, pav, rl):
    summary = reported[set_name]
    assert summary["converged"] == 1, \
        f"{set_name}-power set not converged at {pav} dBm into {rl:g} ohm: {summary.get('reason')}"
    return summary


# quadrature against mpmath
@pytest.mark.parametrize("form, a, step, source, gain", [
    ("single", 1.1, 0.45, 0.0, 0.0),
    ("single", 2.0, 0.3, 0.0, 0.0),
    ("single", 1.0, 1.5, 0.0, 0.0),
    ("stage", 1.15, 0.59, 0.59, -1.0),
    ("stage", 1.2, 0.5, 0.5, -1.0),
    ("stage", 1.15, 0.44, 1.03, 0.0),
    ("stage", 1.0, -1.2, 0.3, -1.0),
    ("stage", 3.0, 0.9, 3.9, -1.0),
])
def test_quadrature(params, form, a, step, source, gain):
    model = chain(params, -15, 1e6, form)
    ours = high_means(model, a, step, source, gain)
    reference = high_means_reference(model, a, step, source, gain)
    assert ours == pytest.approx(reference, rel=1e-9, abs=1e-22)


@pytest.mark.parametrize("form, a, step, source, gain", [
    ("single", 0.06, 0.006, 0.0, 0.0),
    ("stage", 0.0574, 0.0074, 0.0074, -1.0),
    ("stage", 0.0574, 0.0062, 0.0136, 0.0),
    ("stage", 1.0, 0.3, 2.7, -1.0),
])
def test_quadrature_native(nvt_params, form, a, step, source, gain):
    model = Chain(nvt_params, N, W, NATIVE_L, 3e5, -20, form)
    ours = high_means(model, a, step, source, gain)
    reference = high_means_reference(model, a, step, source, gain)
    assert ours == pytest.approx(reference, rel=1e-9, abs=1e-22)


# no step in the law at a row
def test_continuous_across_rows(params):
    model = chain(params, -15, 1e6, "stage")
    for level in model.levels[1:-1]:
        for v in (0.02, 0.3, 0.7, 1.5):
            below = float(model.forward_current(v, level - 1e-9))
            above = float(model.forward_current(v, level + 1e-9))
            assert above == pytest.approx(below, rel=1e-6), f"{v} V at a source of {level} V"


# reverse branch at VSS, at half the characterised width
def test_reverse_level(params):
    model = Chain(params, N, W / 2, L, 1e6, -15, "stage")
    vr, ir = numpy.array([row[1:] for row in params["reverse"] if row[0] == 0.0]).T
    assert model.reverse_current(vr, 0.0) == pytest.approx(ir / 2, rel=1e-12)
    assert model.current(-vr, 0.0) == pytest.approx(-ir / 2, rel=1e-12)

    # below 1 mV the first segment runs on as a power law
    slope = math.log(ir[1] / ir[0]) / math.log(vr[1] / vr[0])
    below = numpy.array([5e-4, 1e-4, 1e-6])
    expected = ir[0] / 2 * (below / vr[0]) ** slope
    assert model.reverse_current(below, 0.0) == pytest.approx(expected, rel=1e-9)


def test_native_slope(nvt_params):
    model = Chain(nvt_params, N, W, NATIVE_L, 3e5, -20, "stage")
    _, vth, beta = next(row[:3] for row in nvt_params["triode"] if row[0] == 0.0)
    assert model.native(0.0)
    assert float(model.current(0.0, 0.0)) == 0.0
    h = 1e-6
    slope = float(model.current(h, 0.0) - model.current(-h, 0.0)) / (2 * h)
    assert slope == pytest.approx(W / NATIVE_L * beta * abs(vth), rel=1e-2)


# on triode rows, between them and past the table's top row
def test_native_continuous_at_window(nvt_params):
    model = Chain(nvt_params, N, W, NATIVE_L, 3e5, -20, "stage")
    window = nvt_params["triode_window"]
    for source in (-0.6, 0.0, 0.1, 1.0, 2.5, 2.7):
        assert model.native(source), f"not native at a source of {source} V"
        for edge in (window, -window):
            inside = float(model.current(edge * (1 - 1e-9), source))
            outside = float(model.current(edge * (1 + 1e-9), source))
            assert outside == pytest.approx(inside, rel=1e-3), f"{edge} V at a source of {source} V"


@pytest.mark.xfail(strict=True, reason="the law at 20 mV is 0.538 of alpha exp(v/nVT'), which is its "
                                       "drain term 1 - exp(-v/VT) there")
def test_weak_limit(params):
    model = chain(params, -15, 1e6, "stage")
    alpha, nvt = model.weak(0.0)
    v = 0.02
    assert float(model.forward_current(v, 0.0)) == pytest.approx(alpha * math.exp(v / nvt), rel=1e-2)


# the law's own weak limit keeps the drain term, which the paper's form of the low-power set drops
def test_weak_limit_with_drain_term(params):
    model = chain(params, -15, 1e6, "stage")
    alpha, nvt = model.weak(0.0)
    v = 0.02
    expected = alpha * math.exp(v / nvt) * (1 - math.exp(-v / model.vt))
    assert float(model.forward_current(v, 0.0)) == pytest.approx(expected, rel=1e-2)


@pytest.mark.parametrize("pav, rl", POINTS)
def test_single_low(params, solve_tool, pav, rl):
    summary = converged(solve_tool(pav, rl, "single"), "low", pav, rl)
    va, vo = solve_single_low(chain(params, pav, rl, "single"))
    assert summary["va"] == pytest.approx(va, rel=TOLERANCE)
    assert summary["vo"] == pytest.approx(vo, rel=TOLERANCE)


@pytest.mark.parametrize("pav, rl", SINGLE_HIGH)
def test_single_high(params, solve_tool, pav, rl):
    summary = converged(solve_tool(pav, rl, "single"), "high", pav, rl)
    va, vo = solve_single_high(chain(params, pav, rl, "single"))
    assert summary["va"] == pytest.approx(va, rel=TOLERANCE)
    assert summary["vo"] == pytest.approx(vo, rel=TOLERANCE)


# the node levels are compared only for the set the tool reports as the regime
@pytest.mark.parametrize("set_name, pav, rl", STAGE)
def test_stage(params, solve_tool, set_name, pav, rl):
    reported = solve_tool(pav, rl, "stage")
    summary = converged(reported, set_name, pav, rl)

    # the single-form low set gives the search its start
    start, _ = solve_single_low(chain(params, pav, rl, "single"))
    va, vo, levels = solve_stage(chain(params, pav, rl, "stage"), set_name, start)
    assert summary["va"] == pytest.approx(va, rel=TOLERANCE)
    assert summary["vo"] == pytest.approx(vo, rel=TOLERANCE)
    if reported["regime"] == set_name:
        assert reported["nodes"] == pytest.approx(levels, rel=TOLERANCE)


# every device of this chain is native, so the tool answers with the high-power set
def test_stage_native(nvt_params, solve_tool):
    pav, rl = -20, 3e5
    reported = solve_tool(pav, rl, "stage", **NATIVE_RUN)
    summary = converged(reported, "high", pav, rl)

    # the single form gives the search its start
    start, _ = solve_single_high(Chain(nvt_params, N, W, NATIVE_L, rl, pav, "single"))
    model = Chain(nvt_params, N, W, NATIVE_L, rl, pav, "stage")
    va, vo, levels = solve_stage(model, "high", start)
    assert reported["native"] == int(numpy.count_nonzero(model.native(levels)))
    assert summary["va"] == pytest.approx(va, rel=TOLERANCE)
    assert summary["vo"] == pytest.approx(vo, rel=TOLERANCE)
    if reported["regime"] == "high":
        assert reported["nodes"] == pytest.approx(levels, rel=TOLERANCE)


def test_power_line(params):
    va = 0.66
    load = 1e-6
    model = chain(params, -15, 1e6, "single")
    alpha, nvt = model.weak(0.0)
    ours = low_power(model, va, load, [(alpha, nvt)] * N)

    x = mpmath.mpf(va) / nvt
    bessel_ratio = mpmath.besseli(1, x) / mpmath.besseli(0, x)
    expected = float(N * va * (load + alpha) * bessel_ratio)
    printed = float(N * (load + alpha * va * bessel_ratio))

    assert ours == pytest.approx(expected, rel=1e-12)
    assert max(ours, printed) / min(ours, printed) > 1.3
