import subprocess

import mpmath
import pytest

POINTS = [0.1, 1, 3.75, 10, 100, 700]


def scaled(order, x):
    x = mpmath.mpf(x)
    return float(mpmath.besseli(order, x) * mpmath.exp(-x))


@pytest.fixture(scope="module")
def tcl_bessel(root):
    arguments = " ".join(repr(float(x)) for x in POINTS + [1.001])
    script = f"""
        lappend auto_path {{{root / 'tool'}}}
        package require copump
        foreach x {{{arguments}}} {{
            puts "$x [copump::bessel::i0e $x] [copump::bessel::i1e $x]"
        }}
    """
    done = subprocess.run(["tclsh"], input=script, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    values = {}
    for line in done.stdout.split("\n"):
        if line.strip():
            x, i0e, i1e = (float(word) for word in line.split())
            values[x] = (i0e, i1e)
    return values


def relative(value, reference):
    return abs(value - reference) / abs(reference)


@pytest.mark.parametrize("x", POINTS)
@pytest.mark.parametrize("order", [0, 1])
def test_scaled_bessel(tcl_bessel, x, order):
    assert relative(tcl_bessel[float(x)][order], scaled(order, x)) <= 1e-6


# the same comparison must reject a wrong order or a nearby argument
@pytest.mark.parametrize("order, x, reference_order, reference_x", [
    (1, 1.0, 0, 1.0),
    (0, 1.0, 1, 1.0),
    (0, 1.001, 0, 1.0),
    (1, 1.001, 1, 1.0),
])
def test_check_detects_error(tcl_bessel, order, x, reference_order, reference_x):
    assert relative(tcl_bessel[x][order], scaled(reference_order, reference_x)) > 1e-6
