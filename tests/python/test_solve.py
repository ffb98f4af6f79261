import mpmath
import pytest

from rectifier import (Chain, bessel_terms, high_means, high_means_reference, low_power,
                       march_high, march_low, solve_single_high, solve_single_low, solve_stage)

N = 8
W = 10e-6
L = 0.15e-6
TOLERANCE = 1e-3
POINTS = [(-20, 3e5), (-15, 1e6), (-12, 3e5), (-8, 1e6), (-5, 3e5)]


def chain(params, pav, rl, form):
    return Chain(params, N, W, L, rl, pav, form)


def converged(reported, set_name, pav, rl):
    summary = reported[set_name]
    assert summary["converged"] == 1, \
        f"{set_name}-power set not converged at {pav} dBm into {rl:g} ohm: {summary.get('reason')}"
    return summary


# quadrature against mpmath
@pytest.mark.parametrize("a, step, vts", [
    (1.1, 0.45, 0.437155),
    (0.7, 0.08, 0.437155),
    (2.0, 1.3, 0.52),
    (0.6, 0.3, 0.437155),
    (1.0, 0.2, -0.1),
])
def test_quadrature(params, a, step, vts):
    model = chain(params, -15, 1e6, "single")
    ours = high_means(model, a, step, vts, model.alpha)
    reference = high_means_reference(model, a, step, vts, model.alpha)
    assert ours == pytest.approx(reference, rel=1e-9, abs=1e-22)


@pytest.mark.parametrize("pav, rl", POINTS)
def test_single_low(params, solve_tool, pav, rl):
    summary = converged(solve_tool(pav, rl, "single"), "low", pav, rl)
    va, vo = solve_single_low(chain(params, pav, rl, "single"))
    assert summary["va"] == pytest.approx(va, rel=TOLERANCE)
    assert summary["vo"] == pytest.approx(vo, rel=TOLERANCE)


@pytest.mark.parametrize("pav, rl", POINTS)
def test_single_high(params, solve_tool, pav, rl):
    summary = converged(solve_tool(pav, rl, "single"), "high", pav, rl)
    va, vo = solve_single_high(chain(params, pav, rl, "single"))
    assert summary["va"] == pytest.approx(va, rel=TOLERANCE)
    assert summary["vo"] == pytest.approx(vo, rel=TOLERANCE)


# the tool reports -35 dBm into 300 kohm in the low regime and -15 dBm into 1 Mohm in the high
# one, so each set has its node levels compared once
@pytest.mark.parametrize("set_name, march, tolerance", [
    ("low", march_low, 1e-9),
    ("high", march_high, 1e-8),
])
@pytest.mark.parametrize("pav, rl", [(-35, 3e5), (-15, 1e6)])
def test_stage(params, solve_tool, set_name, march, tolerance, pav, rl):
    reported = solve_tool(pav, rl, "stage")
    summary = converged(reported, set_name, pav, rl)
    va, vo, levels = solve_stage(chain(params, pav, rl, "stage"), march, tolerance)
    assert summary["va"] == pytest.approx(va, rel=TOLERANCE)
    assert summary["vo"] == pytest.approx(vo, rel=TOLERANCE)
    if reported["regime"] == set_name:
        assert reported["nodes"] == pytest.approx(levels, rel=TOLERANCE)


def test_power_line(params):
    va = 0.66
    load = 1e-6
    model = chain(params, -15, 1e6, "single")
    alpha = model.alpha
    ln_i0, ratio = bessel_terms(va / model.nvt)
    ours = low_power(model, va, load, [alpha] * N, ratio)

    x = mpmath.mpf(va) / model.nvt
    bessel_ratio = mpmath.besseli(1, x) / mpmath.besseli(0, x)
    expected = float(N * va * (load + alpha) * bessel_ratio)
    printed = float(N * (load + alpha * va * bessel_ratio))

    assert ours == pytest.approx(expected, rel=1e-12)
    assert max(ours, printed) / min(ours, printed) > 1.3
