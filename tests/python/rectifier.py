import math
import re

import mpmath
import numpy

PI = math.pi


def parse_value(text):
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        inner = text[1:-1].strip()
        if "{" in inner:
            return [[parse_value(word) for word in group.split()]
                    for group in re.findall(r"\{([^{}]*)\}", inner)]
        return [parse_value(word) for word in inner.split()]
    try:
        return float(text)
    except ValueError:
        return text


def read_params(path):
    params = {}
    with open(path) as handle:
        for line in handle:
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            key, _, value = line.partition(" ")
            params[key] = parse_value(value)
    return params


def interpolate(table, x):
    xs = [row[0] for row in table]
    ys = [row[1] for row in table]
    if len(xs) == 1:
        return ys[0]

    # end segments carry on straight past the table
    index = 1
    while index < len(xs) - 1 and xs[index] < x:
        index += 1
    x0, x1 = xs[index - 1], xs[index]
    y0, y1 = ys[index - 1], ys[index]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def bisect(function, low, high, tolerance=1e-12, iterations=200):
    f_low = function(low)
    f_high = function(high)
    if f_low == 0:
        return low
    if f_high == 0:
        return high
    if (f_low > 0) == (f_high > 0):
        raise ValueError(f"no sign change on [{low}, {high}]: {f_low}, {f_high}")
    for _ in range(iterations):
        middle = 0.5 * (low + high)
        if high - low <= tolerance * max(abs(low), abs(high)):
            break
        f_middle = function(middle)
        if f_middle == 0:
            return middle
        if (f_middle > 0) == (f_low > 0):
            low, f_low = middle, f_middle
        else:
            high, f_high = middle, f_middle
    return 0.5 * (low + high)


def bessel_terms(x):
    x = mpmath.mpf(x)
    i0 = mpmath.besseli(0, x)
    i1 = mpmath.besseli(1, x)
    return float(mpmath.log(i0)), float(i1 / i0)


class Chain:
    def __init__(self, params, n, w, l, rl, pav_dbm, form):
        self.n = n
        self.rl = rl
        self.pin = 1e-3 * 10 ** (pav_dbm / 10)
        self.form = form
        self.nvt = params["n"] * params["vt"]
        self.alpha = params["is0"] * w / l
        self.beta = params["mu_cox"] * w / l
        self.vth = params["vth"]
        self.vth_sat = params["vth_sat"]
        self.lambda_sub = params["lambda_sub"]
        self.lambda_sat = params["lambda_sat"]
        self.vth_vsb = params["vth_vsb"]
        scale = w / params["w"]
        self.reverse = [(float(v), math.log(i * scale)) for v, i in params["reverse"]]

    def reverse_current(self, vr):
        # the characterised reverse branch: linear to zero below the table, log-linear in it and past its end
        first_v, first_ln = self.reverse[0]
        if vr <= first_v:
            return max(vr, 0.0) / first_v * math.exp(first_ln)
        for (v0, y0), (v1, y1) in zip(self.reverse, self.reverse[1:]):
            if vr <= v1:
                break
        return math.exp(y0 + (y1 - y0) * (vr - v0) / (v1 - v0))

    def device(self, source):
        # alpha_k and vts_k for a device whose source is at this level
        if self.form == "single":
            return self.alpha, self.vth_sat
        shift = interpolate(self.vth_vsb, source) - self.vth
        return self.alpha * math.exp(-shift / self.nvt), self.vth_sat + shift


# low-power set

def low_step(chain, alpha, ln_i0, load):
    return chain.nvt * (math.log(alpha) + ln_i0 - math.log(load + alpha))


def low_power(chain, va, load, alphas, ratio):
    return sum(va * (load + alpha) * ratio for alpha in alphas)


# high-power set, means over one period

def rule(count):
    nodes, weights = numpy.polynomial.legendre.leggauss(count)
    return [((float(node) + 1) / 2, float(weight) / 2) for node, weight in zip(nodes, weights)]


FORWARD_RULE = rule(24)
REVERSE_RULE = rule(6)


def high_means(chain, a, step, vts, alpha):
    floor = max(vts, 0.0)
    current = 0.0
    power = 0.0

    # forward window, split off at its edge so each piece is smooth
    c = (step + floor) / a
    if c < 1.0:
        edge = PI if c <= -1.0 else math.acos(c)
        for unit, weight in FORWARD_RULE:
            drive = a * math.cos(edge * unit)
            v = drive - step
            if v > floor:
                i = 0.5 * chain.beta * (v - vts) ** 2 * (1 + chain.lambda_sat * v)
                current += weight * edge * i
                power += weight * edge * drive * i

    # reverse window, split at the table's points where the law has kinks
    c = step / a
    if c > -1.0:
        edge = 0.0 if c >= 1.0 else math.acos(c)
        cuts = [edge, PI]
        for vr, _ in chain.reverse:
            level = (step - vr) / a
            if -1.0 < level < 1.0 and math.acos(level) > edge:
                cuts.append(math.acos(level))
        cuts.sort()
        for start, stop in zip(cuts, cuts[1:]):
            span = stop - start
            for unit, weight in REVERSE_RULE:
                drive = a * math.cos(start + span * unit)
                v = drive - step
                if v < 0:
                    i = -chain.reverse_current(-v)
                    current += weight * span * i
                    power += weight * span * drive * i

    # both integrands are even in theta, so half a period divided by pi gives the mean
    return current / PI, power / PI


# slow reference for the quadrature
def high_means_reference(chain, a, step, vts, alpha):
    floor = max(vts, 0.0)

    def current(theta):
        v = a * mpmath.cos(theta) - step
        if v > floor:
            return chain.beta / 2 * (v - vts) ** 2 * (1 + chain.lambda_sat * v)
        if v < 0:
            return -chain.reverse_current(float(-v))
        return mpmath.mpf(0)

    breaks = [-mpmath.pi, mpmath.pi]
    for level in [step + floor, step] + [step - vr for vr, _ in chain.reverse]:
        if abs(level) < a:
            edge = mpmath.acos(level / a)
            breaks += [-edge, edge]
    breaks = sorted(set(breaks))
    mean = mpmath.quad(current, breaks) / (2 * mpmath.pi)
    mean_power = mpmath.quad(lambda t: a * mpmath.cos(t) * current(t), breaks) / (2 * mpmath.pi)
    return float(mean), float(mean_power)


# single form: one step Vo/N for every device

def solve_single_low(chain):
    n = chain.n

    def output(va):
        ln_i0, ratio = bessel_terms(va / chain.nvt)
        vo = bisect(lambda vo: vo / n - low_step(chain, chain.alpha, ln_i0, vo / chain.rl),
                    0.0, n * chain.nvt * ln_i0 + n * va)
        return vo, ratio

    def mismatch(va):
        vo, ratio = output(va)
        return low_power(chain, va, vo / chain.rl, [chain.alpha] * n, ratio) - chain.pin

    va = bisect(mismatch, 1e-3, 10.0)
    return va, output(va)[0]


def solve_single_high(chain):
    n = chain.n
    vts = chain.vth_sat

    def output(va):
        step = bisect(lambda s: high_means(chain, va, s, vts, chain.alpha)[0] - n * s / chain.rl,
                      0.0, va - max(vts, 0.0))
        return n * step

    def mismatch(va):
        vo = output(va)
        return n * high_means(chain, va, vo / n, vts, chain.alpha)[1] - chain.pin

    va = bisect(mismatch, max(vts, 0.0) + 1e-3, 10.0, tolerance=1e-10)
    return va, output(va)


# stage form: march up the chain, one bisection per step

def march_low(chain, va, vo):
    load = vo / chain.rl
    ln_i0, ratio = bessel_terms(va / chain.nvt)
    levels = []
    below = 0.0
    for _ in range(chain.n):
        def excess(s):
            alpha, _ = chain.device(below + s)
            return s - low_step(chain, alpha, ln_i0, load)

        # a device that cannot carry the load even at zero step is held there, which keeps
        # the outer bisection on Vo monotone
        step = 0.0 if excess(0.0) >= 0 else bisect(excess, 0.0, va, tolerance=1e-13)
        below += step
        levels.append(below)
    alphas = [chain.device(level)[0] for level in levels]
    return levels, low_power(chain, va, load, alphas, ratio)


def march_high(chain, va, vo):
    load = vo / chain.rl
    levels = []
    power = 0.0
    below = 0.0
    for _ in range(chain.n):
        def surplus(s):
            alpha, vts = chain.device(below + s)
            return high_means(chain, va, s, vts, alpha)[0] - load

        step = 0.0 if surplus(0.0) <= 0 else bisect(surplus, 0.0, va, tolerance=1e-11)
        below += step
        levels.append(below)
        alpha, vts = chain.device(below)
        power += high_means(chain, va, step, vts, alpha)[1]
    return levels, power


def solve_stage(chain, march, tolerance):
    def output(va):
        vo = bisect(lambda vo: march(chain, va, vo)[0][-1] - vo, 0.0, chain.n * va,
                    tolerance=tolerance)
        return vo, march(chain, va, vo)

    def mismatch(va):
        return output(va)[1][1] - chain.pin

    va = bisect(mismatch, 0.05, 5.0, tolerance=tolerance)
    vo, (levels, _) = output(va)
    return va, vo, levels
