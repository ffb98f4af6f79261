import functools
import math
import re
from bisect import bisect_left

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


def bisect(function, low, high, tolerance=1e-12, iterations=200, ends=None, scale=0.0):
    f_low, f_high = ends if ends else (function(low), function(high))
    if f_low == 0:
        return low
    if f_high == 0:
        return high
    if (f_low > 0) == (f_high > 0):
        raise ValueError(f"no sign change on [{low}, {high}]: {f_low}, {f_high}")
    for _ in range(iterations):
        middle = 0.5 * (low + high)
        if high - low <= tolerance * max(abs(low), abs(high), scale):
            break
        f_middle = function(middle)
        if f_middle == 0:
            return middle
        if (f_middle > 0) == (f_low > 0):
            low, f_low = middle, f_middle
        else:
            high, f_high = middle, f_middle
    return 0.5 * (low + high)


@functools.lru_cache(maxsize=None)
def bessel_terms(x):
    x = mpmath.mpf(x)
    i0 = mpmath.besseli(0, x)
    i1 = mpmath.besseli(1, x)
    return float(mpmath.log(i0)), float(i1 / i0)


def ln_i0(x):
    # the power series has only positive terms, so it keeps its digits up to x of several hundred
    square = 0.25 * x * x
    term = 1.0
    total = 1.0
    k = 0
    while term > 1e-17 * total:
        k += 1
        term *= square / (k * k)
        total += term
    return math.log(total)


class Chain:
    def __init__(self, params, n, w, l, rl, pav_dbm, form):
        self.n = n
        self.rl = rl
        self.pin = 1e-3 * 10 ** (pav_dbm / 10)
        self.vt = params["vt"]
        self.vfit = params["diode_vfit"]

        # the single form keeps only the row with the source at VSS
        rows = [row[:6] for row in params["diode"]]
        if form == "single":
            rows = [row for row in rows if row[0] == 0.0]
        self.rows = numpy.array(rows, dtype=float)
        self.ratio = w / l
        levels, vt0, slope, is_, theta, lam = self.rows.T
        nvt = slope * self.vt
        self.levels = levels
        self.spacing = numpy.append(numpy.diff(levels), 1.0)
        self.law = numpy.stack([vt0, nvt, numpy.log(is_ * self.ratio), 2 * theta * nvt, lam], axis=1)
        self.level_list = levels.tolist()
        self.spacing_list = self.spacing.tolist()
        self.law_list = [tuple(row) for row in self.law.tolist()]

        # weak-inversion limit of each row
        self.ln_alphas = numpy.log(is_ * self.ratio) - vt0 / nvt
        self.inverse_slopes = 1.0 / slope + lam * self.vt

        # odd devices have their source on a node that follows RF
        self.gains = [0.0 if form == "single" or k % 2 == 0 else -1.0 for k in range(1, n + 1)]

        scale = w / params["w"]
        self.reverse = [(float(v), math.log(i * scale)) for v, i in params["reverse"]]
        self.reverse_v = numpy.array([v for v, _ in self.reverse])
        self.reverse_ln = numpy.array([y for _, y in self.reverse])
        self.reverse_rise = numpy.diff(self.reverse_ln) / numpy.diff(self.reverse_v)

    def weak(self, source):
        # alpha and n' VT of the exponential law at a source level, held at the table's ends
        ln_alpha = numpy.interp(source, self.levels, self.ln_alphas)
        inverse = numpy.interp(source, self.levels, self.inverse_slopes)
        return math.exp(ln_alpha), self.vt / inverse

    def ln_level(self, constants, v):
        vt0, nvt, ln_scale, spread, lam = constants
        forward = (v - vt0) / nvt
        q = numpy.logaddexp(0.0, 0.5 * numpy.stack((forward, forward - v / self.vt)))
        terms = q * q / (1.0 + spread * q)
        return ln_scale + numpy.log(terms[0] - terms[1]) + lam * self.vfit * numpy.tanh(v / self.vfit)

    def forward_current(self, v, source):
        # diode-connected law at v > 0, ln i linear in the source level between rows
        v = numpy.asarray(v, dtype=float)
        if numpy.ndim(source) == 0:
            # one bracket serves every node, found without numpy's cost per call
            upper = min(bisect_left(self.level_list, source), len(self.level_list) - 1)
            lower = max(upper - 1, 0)
            weight = min(max((source - self.level_list[lower]) / self.spacing_list[lower], 0.0), 1.0)
            if lower == upper or weight in (0.0, 1.0):
                return numpy.exp(self.ln_level(self.law_list[upper if weight else lower], v))
            constants = self.law[[lower, upper]].T.reshape((5, 2) + (1,) * v.ndim)
        else:
            upper = numpy.minimum(numpy.searchsorted(self.levels, source), len(self.levels) - 1)
            lower = numpy.maximum(upper - 1, 0)
            weight = numpy.clip((source - self.levels[lower]) / self.spacing[lower], 0.0, 1.0)
            constants = numpy.moveaxis(self.law[numpy.stack((lower, upper))], -1, 0)
        ln_lower, ln_upper = self.ln_level(constants, v)
        return numpy.exp(ln_lower + weight * (ln_upper - ln_lower))

    def reverse_current(self, vr):
        # characterised reverse branch: linear to zero below the table, log-linear in it and past its end
        vr = numpy.asarray(vr, dtype=float)
        ln_i = (numpy.interp(vr, self.reverse_v, self.reverse_ln)
                + self.reverse_rise[-1] * numpy.maximum(vr - self.reverse_v[-1], 0.0))
        first = self.reverse_v[0]
        return numpy.where(vr > first, numpy.exp(ln_i), numpy.maximum(vr, 0.0) / first * math.exp(self.reverse_ln[0]))


# low-power set

def low_step(chain, va, below, load, step):
    # right-hand side of the charge line with alpha and n' at the device's own source level
    alpha, nvt = chain.weak(below + step)
    return nvt * (math.log(alpha) + ln_i0(va / nvt) - math.log(load + alpha))


def low_power(chain, va, load, devices):
    total = 0.0
    for alpha, nvt in devices:
        _, ratio = bessel_terms(va / nvt)
        total += va * (load + alpha) * ratio
    return total


# high-power set, means over one period

def rule(count):
    nodes, weights = numpy.polynomial.legendre.leggauss(count)
    return (nodes + 1) / 2, weights / 2


FORWARD_RULE = rule(24)
REVERSE_RULE = rule(6)


def pieces(cuts, rule):
    cuts = numpy.sort(cuts)
    spans = numpy.diff(cuts)[:, None]
    nodes, weights = rule
    return (cuts[:-1, None] + spans * nodes).ravel(), (spans * weights).ravel()


def high_means(chain, a, step, source, gain):
    # v = 0, where forward turns to reverse
    c = step / a
    zero = PI if c <= -1.0 else (0.0 if c >= 1.0 else math.acos(c))
    current = 0.0
    power = 0.0

    # forward window, split where v reaches the fit's limit and where the source crosses a row
    if zero > 0.0:
        levels = [step + chain.vfit]
        if gain != 0.0:
            levels = numpy.append((chain.levels - source) / gain, levels)
        cosines = numpy.asarray(levels) / a
        cosines = cosines[(cosines > max(c, -1.0)) & (cosines < 1.0)]
        theta, weight = pieces(numpy.concatenate(([0.0, zero], numpy.arccos(cosines))), FORWARD_RULE)
        drive = a * numpy.cos(theta)
        if gain == 0.0:
            i = chain.forward_current(drive - step, source)
        else:
            i = chain.forward_current(drive - step, source + gain * drive)
        current += weight @ i
        power += weight @ (drive * i)

    # reverse window, split at the table's points where the law has kinks
    if zero < PI:
        cosines = (step - chain.reverse_v) / a
        cosines = cosines[(cosines > -1.0) & (cosines < min(c, 1.0))]
        theta, weight = pieces(numpy.concatenate(([zero, PI], numpy.arccos(cosines))), REVERSE_RULE)
        drive = a * numpy.cos(theta)
        i = chain.reverse_current(step - drive)
        current -= weight @ i
        power -= weight @ (drive * i)

    # both integrands are even in theta, so half a period divided by pi gives the mean
    return float(current) / PI, float(power) / PI


# slow reference for the quadrature
def high_means_reference(chain, a, step, source, gain):
    a, step, source = mpmath.mpf(a), mpmath.mpf(step), mpmath.mpf(source)
    vt = mpmath.mpf(chain.vt)
    rows = [[mpmath.mpf(float(x)) for x in row] for row in chain.rows]

    def ln_row(row, v):
        vs, vt0, slope, is_, theta, lam = row
        nvt = slope * vt

        def term(u):
            q = mpmath.log(1 + mpmath.exp(u / 2))
            return q * q / (1 + 2 * theta * nvt * q)

        forward = (v - vt0) / nvt
        difference = term(forward) - term(forward - v / vt)
        return mpmath.log(chain.ratio * is_ * difference) + lam * chain.vfit * mpmath.tanh(v / chain.vfit)

    def forward(v, level):
        if len(rows) == 1 or level <= rows[0][0]:
            return mpmath.exp(ln_row(rows[0], v))
        if level >= rows[-1][0]:
            return mpmath.exp(ln_row(rows[-1], v))
        j = max(index for index, row in enumerate(rows) if row[0] < level)
        t = (level - rows[j][0]) / (rows[j + 1][0] - rows[j][0])
        return mpmath.exp((1 - t) * ln_row(rows[j], v) + t * ln_row(rows[j + 1], v))

    def reverse(vr):
        first_v, first_ln = chain.reverse[0]
        if vr <= first_v:
            return max(vr, 0) / first_v * mpmath.exp(first_ln)
        for (v0, y0), (v1, y1) in zip(chain.reverse, chain.reverse[1:]):
            if vr <= v1:
                break
        return mpmath.exp(y0 + (y1 - y0) * (vr - v0) / (v1 - v0))

    # the power pass lands on the same nodes as the current pass, so each value is kept
    values = {}

    def current(theta):
        if theta not in values:
            drive = a * mpmath.cos(theta)
            v = drive - step
            if v > 0:
                values[theta] = forward(v, source + gain * drive)
            elif v < 0:
                values[theta] = -reverse(-v)
            else:
                values[theta] = mpmath.mpf(0)
        return values[theta]

    levels = [step, step + chain.vfit] + [step - vr for vr, _ in chain.reverse]
    if gain != 0.0:
        levels += [(row[0] - source) / gain for row in rows]
    points = [-mpmath.pi, mpmath.pi]
    for level in levels:
        if abs(level) < a:
            edge = mpmath.acos(level / a)
            points += [-edge, edge]
    points = sorted(set(points))
    with mpmath.workdps(25):
        mean = mpmath.quad(current, points) / (2 * mpmath.pi)
        mean_power = mpmath.quad(lambda t: a * mpmath.cos(t) * current(t), points) / (2 * mpmath.pi)
    return float(mean), float(mean_power)


# single form: one step Vo/N for every device, all at the row with the source at VSS

def solve_single_low(chain):
    n = chain.n
    alpha, nvt = chain.weak(0.0)

    def output(va):
        return bisect(lambda vo: vo / n - low_step(chain, va, 0.0, vo / chain.rl, 0.0), 0.0, n * va)

    def mismatch(va):
        vo = output(va)
        return low_power(chain, va, vo / chain.rl, [(alpha, nvt)] * n) - chain.pin

    va = bisect(mismatch, 1e-3, 10.0)
    return va, output(va)


def solve_single_high(chain):
    n = chain.n

    def output(va):
        step = bisect(lambda s: high_means(chain, va, s, 0.0, 0.0)[0] - n * s / chain.rl,
                      0.0, va, tolerance=1e-11)
        return n * step

    def mismatch(va):
        vo = output(va)
        return n * high_means(chain, va, vo / n, 0.0, 0.0)[1] - chain.pin

    va = bisect(mismatch, 0.05, 10.0, tolerance=1e-9)
    return va, output(va)


# stage form: march up the chain, one bisection per step

def falling_root(surplus, tolerance, guess, spread, floor=-math.inf, scale=0.0):
    # step out from the last answer the way the sign points, eight times further each time,
    # until the sign changes
    low = high = max(guess, floor)
    f_low = f_high = surplus(low)
    for _ in range(60):
        if f_low > 0 >= f_high:
            return bisect(surplus, low, high, tolerance=tolerance, ends=(f_low, f_high), scale=scale)
        if f_high > 0:
            low, f_low = high, f_high
            high += spread
            f_high = surplus(high)
        elif low > floor:
            high, f_high = low, f_low
            low = max(low - spread, floor)
            f_low = surplus(low)
        else:
            break
        spread *= 8
    raise ValueError(f"no sign change near {guess}")


class Warm:
    # each device's last step and how far it last moved, so that the next march of nearly the
    # same point bisects a narrow bracket
    def __init__(self):
        self.steps = {}
        self.moves = {}

    def start(self, k, swing):
        if k not in self.steps:
            return 0.0, swing
        return self.steps[k], max(2 * self.moves[k], 1e-9)

    def keep(self, k, step):
        self.moves[k] = abs(step - self.steps.get(k, step))
        self.steps[k] = step


def march(chain, va, vo, surplus, warm, tolerance):
    load = vo / chain.rl
    levels = []
    below = 0.0
    for k, gain in enumerate(chain.gains):
        guess, spread = warm.start(k, va)
        step = falling_root(lambda s: surplus(chain, va, below, s, gain, load), tolerance, guess, spread,
                            scale=vo / chain.n)
        warm.keep(k, step)
        below += step
        levels.append(below)
    return levels


def low_surplus(chain, va, below, step, gain, load):
    return low_step(chain, va, below, load, step) - step


def high_surplus(chain, va, below, step, gain, load):
    return high_means(chain, va, step, below + step, gain)[0] - load


def power_low(chain, va, vo, levels):
    return low_power(chain, va, vo / chain.rl, [chain.weak(level) for level in levels])


def power_high(chain, va, vo, levels):
    power = 0.0
    below = 0.0
    for level, gain in zip(levels, chain.gains):
        power += high_means(chain, va, level - below, level, gain)[1]
        below = level
    return power


SETS = {"low": (low_surplus, power_low), "high": (high_surplus, power_high)}


def solve_stage(chain, set_name, guess, tolerance=1e-7):
    surplus, power = SETS[set_name]
    warm = Warm()
    found = {}

    # Vo rises with Va, so each new Vo is sought about the line through the answers on either
    # side, whose miss shrinks with the square of their distance
    def output(va, precision):
        below = max((key for key in found if key < va), default=None)
        above = min((key for key in found if key > va), default=None)
        if below is None and above is None:
            guess, spread = chain.n * va / 2, chain.n * va / 2
        elif below is None or above is None:
            near = below if above is None else above
            guess, spread = found[near] * va / near, 0.1 * found[near]
        else:
            share = (va - below) / (above - below)
            guess = found[below] + share * (found[above] - found[below])
            spread = (found[above] - found[below]) * (above - below) / va + precision * guess / 2
        marched = {}

        def closure(vo):
            marched[vo] = march(chain, va, vo, surplus, warm, precision / 4)
            return marched[vo][-1] - vo

        vo = falling_root(closure, precision, guess, spread, floor=0.0)
        found[va] = vo
        nearest = min(marched, key=lambda key: abs(key - vo))
        if abs(nearest - vo) > precision * vo:
            nearest = vo
            closure(vo)
        return vo, marched[nearest]

    # far from the answer a coarse Vo settles the sign of the power error, so only near it is
    # the fine one worked out
    def shortfall(va):
        span = min((abs(key - va) for key in found), default=va)
        for precision in ((1e-4, tolerance) if span > 1e-3 * va else (tolerance,)):
            vo, levels = output(va, precision)
            error = 1 - power(chain, va, vo, levels) / chain.pin
            if abs(error) > 1e-2:
                break
        return error

    va = falling_root(shortfall, tolerance, guess, 0.1 * guess, floor=0.01)
    vo, levels = output(va, tolerance)
    return va, vo, levels
