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


def straight_on(xs, ys, x):
    # linear, straight on past either end
    xs = numpy.asarray(xs, dtype=float)
    ys = numpy.asarray(ys, dtype=float)
    index = numpy.clip(numpy.searchsorted(xs, x, side="right") - 1, 0, len(xs) - 2)
    share = (x - xs[index]) / (xs[index + 1] - xs[index])
    return ys[index] + share * (ys[index + 1] - ys[index])


def bracket(levels, source):
    # rows either side and the upper one's weight, held at the ends
    source = numpy.asarray(source, dtype=float)
    if len(levels) == 1:
        zeros = numpy.zeros(source.shape, dtype=int)
        return zeros, zeros, numpy.zeros(source.shape)
    upper = numpy.clip(numpy.searchsorted(levels, source, side="right"), 1, len(levels) - 1)
    lower = upper - 1
    weight = numpy.clip((source - levels[lower]) / (levels[upper] - levels[lower]), 0.0, 1.0)
    return lower, upper, weight


def law_constants(rows, ratio, vt):
    levels, vt0, slope, is_, theta, lam = numpy.array([row[:6] for row in rows], dtype=float).T
    nvt = slope * vt
    return numpy.stack([vt0, nvt, numpy.log(is_ * ratio), 2 * theta * nvt, lam], axis=1)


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
        self.law = law_constants(rows, self.ratio, self.vt)
        self.level_list = levels.tolist()
        self.spacing_list = self.spacing.tolist()
        self.law_list = [tuple(row) for row in self.law.tolist()]

        # weak-inversion limit of each row
        self.ln_alphas = numpy.log(is_ * self.ratio) - vt0 / nvt
        self.inverse_slopes = 1.0 / slope + lam * self.vt

        # odd devices have their source on a node that follows RF
        self.gains = [0.0 if form == "single" or k % 2 == 0 else -1.0 for k in range(1, n + 1)]

        # reverse table in ln-ln, per source level
        scale = w / params["w"]
        tables = {}
        for level, vr, ir in params["reverse"]:
            tables.setdefault(level, {})[math.log(vr)] = math.log(ir * scale)
        self.reverse_levels = numpy.array(sorted(tables))
        self.reverse_points = [sorted(tables[level].items()) for level in sorted(tables)]

        # every level is laid on the union of the grids, which keeps its segments and end slopes
        # and lets one index serve all levels
        self.reverse_grid = numpy.array(sorted(set().union(*tables.values())))
        self.reverse_ln = numpy.array([straight_on(*zip(*points), self.reverse_grid)
                                       for points in self.reverse_points])

        # native law per triode row
        self.thresholds = numpy.array(params["vth_vsb"], dtype=float)
        self.window = params["triode_window"]
        self.triode = [row[:3] for row in params["triode"]]
        diode_levels = [row[0] for row in params["diode"]]
        reverse_levels = self.reverse_levels.tolist()
        missing = [row[0] for row in self.triode if row[0] not in diode_levels or row[0] not in reverse_levels]
        if missing:
            raise ValueError(f"triode rows at {missing} V have no forward row or reverse level")
        self.full_rows = params["diode"]
        full_law = law_constants(self.full_rows, self.ratio, self.vt)
        self.triode_levels = numpy.array([row[0] for row in self.triode])
        self.triode_vth = numpy.array([row[1] for row in self.triode])
        self.triode_beta = numpy.array([row[2] for row in self.triode]) * self.ratio
        self.triode_forward = full_law[[diode_levels.index(row[0]) for row in self.triode]]
        self.triode_reverse = numpy.array([reverse_levels.index(row[0]) for row in self.triode], dtype=int)
        every = numpy.arange(len(self.triode))
        edge = numpy.full(len(self.triode), self.window)
        self.gap_forward = (self.triode_law(every, edge)
                            - numpy.exp(self.ln_level(self.triode_forward.T, edge)))
        self.gap_reverse = (self.triode_law(every, -edge)
                            + numpy.exp(self.ln_reverse(self.triode_reverse, numpy.log(edge))))
        self.crossings = self.threshold_crossings() if self.triode else numpy.zeros(0)
        self.v_cuts, self.level_cuts = self.kinks()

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

    def ln_reverse(self, level, ln_vr):
        # ln ir at ln vr, straight on past the grid
        grid = self.reverse_grid
        column = numpy.clip(numpy.searchsorted(grid, ln_vr, side="right") - 1, 0, len(grid) - 2)
        share = (ln_vr - grid[column]) / (grid[column + 1] - grid[column])
        low = self.reverse_ln[level, column]
        return low + share * (self.reverse_ln[level, column + 1] - low)

    def reverse_current(self, vr, source):
        # size of the reverse current at v = -vr
        ln_vr = numpy.log(vr)
        lower, upper, weight = bracket(self.reverse_levels, source)
        ln_lower = self.ln_reverse(lower, ln_vr)
        ln_upper = self.ln_reverse(upper, ln_vr)
        return numpy.exp(ln_lower + weight * (ln_upper - ln_lower))

    def threshold(self, source):
        return straight_on(self.thresholds[:, 0], self.thresholds[:, 1], source)

    def native(self, source):
        if not self.triode:
            return numpy.zeros(numpy.shape(source), dtype=bool)
        return self.threshold(source) < 0.0

    def threshold_crossings(self):
        # where the threshold changes sign
        xs, ys = self.thresholds.T
        roots = xs[:-1] - ys[:-1] * numpy.diff(xs) / numpy.diff(ys)
        inside = (roots >= xs[:-1]) & (roots < xs[1:])
        inside[0] |= roots[0] < xs[0]
        inside[-1] |= roots[-1] >= xs[-1]
        return roots[inside & numpy.isfinite(roots)]

    def triode_law(self, row, v):
        vth = self.triode_vth[row]
        beta = self.triode_beta[row]
        return numpy.where(v >= vth, beta * (v * v / 2 - vth * v), -beta * vth * vth / 2)

    def native_level(self, row, v):
        # outside the window the gap to the triode law fades over one window width
        excess = numpy.abs(v) - self.window
        fade = numpy.exp(-numpy.maximum(excess, 0.0) / self.window)
        outside = numpy.maximum(numpy.abs(v), self.window)
        forward = numpy.exp(self.ln_level(self.triode_forward[row].T, outside)) + self.gap_forward[row] * fade
        reverse = (-numpy.exp(self.ln_reverse(self.triode_reverse[row], numpy.log(outside)))
                   + self.gap_reverse[row] * fade)
        return numpy.where(excess <= 0.0, self.triode_law(row, v), numpy.where(v > 0.0, forward, reverse))

    def native_current(self, v, source):
        # ln |i| linear in the source level, sign of v
        lower, upper, weight = bracket(self.triode_levels, source)
        with numpy.errstate(divide="ignore", invalid="ignore"):
            ln_lower = numpy.log(numpy.abs(self.native_level(lower, v)))
            ln_upper = numpy.log(numpy.abs(self.native_level(upper, v)))
            size = numpy.exp(ln_lower + weight * (ln_upper - ln_lower))
        return numpy.where(v == 0.0, 0.0, numpy.sign(v) * size)

    def current(self, v, source):
        # signed law, v positive forward
        v = numpy.asarray(v, dtype=float)
        source = numpy.broadcast_to(numpy.asarray(source, dtype=float), v.shape)
        i = numpy.zeros(v.shape)
        native = self.native(source)
        ahead = (v > 0.0) & ~native
        behind = (v < 0.0) & ~native
        if ahead.any():
            i[ahead] = self.forward_current(v[ahead], source[ahead])
        if behind.any():
            i[behind] = -self.reverse_current(-v[behind], source[behind])
        if native.any():
            i[native] = self.native_current(v[native], source[native])
        return i

    def kinks(self):
        # kinks and steps of the law in v and in the source level
        v = [self.vfit] + (-numpy.exp(self.reverse_grid)).tolist()
        if self.triode:
            v += [self.window, -self.window]
            v += [vth for vth in self.triode_vth if vth >= -self.window]
        levels = set(self.levels) | set(self.reverse_levels) | set(self.triode_levels) | set(self.crossings)
        return numpy.array(v), numpy.array(sorted(levels))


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
REVERSE_RULE = rule(8)


def pieces(cuts, rule):
    cuts = numpy.sort(cuts)
    spans = numpy.diff(cuts)[:, None]
    nodes, weights = rule
    return (cuts[:-1, None] + spans * nodes).ravel(), (spans * weights).ravel()


def high_means(chain, a, step, source, gain):
    # v = 0, where forward turns to reverse
    c = step / a
    zero = PI if c <= -1.0 else (0.0 if c >= 1.0 else math.acos(c))

    # split at the law's kinks
    drives = chain.v_cuts + step
    if gain != 0.0:
        drives = numpy.append(drives, (chain.level_cuts - source) / gain)
    cosines = drives / a
    angles = numpy.arccos(cosines[(cosines > -1.0) & (cosines < 1.0)])

    # long rule forward, short rule reverse
    theta = []
    weight = []
    if zero > 0.0:
        nodes, weights = pieces(numpy.concatenate(([0.0, zero], angles[angles < zero])), FORWARD_RULE)
        theta.append(nodes)
        weight.append(weights)
    if zero < PI:
        nodes, weights = pieces(numpy.concatenate(([zero, PI], angles[angles > zero])), REVERSE_RULE)
        theta.append(nodes)
        weight.append(weights)
    theta = numpy.concatenate(theta)
    weight = numpy.concatenate(weight)

    drive = a * numpy.cos(theta)
    i = chain.current(drive - step, source + gain * drive if gain != 0.0 else source)

    # the integrands are even in theta, so half a period divided by pi gives the mean
    return float(weight @ i) / PI, float(weight @ (drive * i)) / PI


# slow reference for the quadrature
def high_means_reference(chain, a, step, source, gain):
    a, step, source = mpmath.mpf(a), mpmath.mpf(step), mpmath.mpf(source)
    vt = mpmath.mpf(chain.vt)
    window = mpmath.mpf(chain.window)
    rows = [[mpmath.mpf(float(x)) for x in row] for row in chain.rows]
    diode = {float(row[0]): [mpmath.mpf(float(x)) for x in row[:6]] for row in chain.full_rows}
    reverse = [[(mpmath.mpf(x), mpmath.mpf(y)) for x, y in points] for points in chain.reverse_points]
    reverse_levels = [mpmath.mpf(float(level)) for level in chain.reverse_levels]
    reverse_at = dict(zip(chain.reverse_levels.tolist(), reverse))
    triode = [[mpmath.mpf(float(x)) for x in row] for row in chain.triode]
    thresholds = [(mpmath.mpf(float(x)), mpmath.mpf(float(y))) for x, y in chain.thresholds]

    def held(levels, level):
        if len(levels) == 1 or level <= levels[0]:
            return 0, 0, 0
        if level >= levels[-1]:
            return len(levels) - 1, len(levels) - 1, 0
        j = max(index for index, value in enumerate(levels) if value < level)
        return j, j + 1, (level - levels[j]) / (levels[j + 1] - levels[j])

    def line(points, x):
        for j in range(len(points) - 2):
            if x < points[j + 1][0]:
                break
        else:
            j = len(points) - 2
        (x0, y0), (x1, y1) = points[j], points[j + 1]
        return y0 + (y1 - y0) * (x - x0) / (x1 - x0)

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
        j, k, t = held([row[0] for row in rows], level)
        return mpmath.exp((1 - t) * ln_row(rows[j], v) + t * ln_row(rows[k], v))

    def backward(vr, level):
        j, k, t = held(reverse_levels, level)
        ln_vr = mpmath.log(vr)
        return mpmath.exp((1 - t) * line(reverse[j], ln_vr) + t * line(reverse[k], ln_vr))

    def native_level(row, v):
        vs, vth, beta = row
        beta *= chain.ratio

        def law(v):
            return beta * (v * v / 2 - vth * v) if v >= vth else -beta * vth * vth / 2

        ahead = diode[float(vs)]
        behind = reverse_at[float(vs)]
        if abs(v) <= window:
            return law(v)
        fade = mpmath.exp(-(abs(v) - window) / window)
        if v > 0:
            return mpmath.exp(ln_row(ahead, v)) + (law(window) - mpmath.exp(ln_row(ahead, window))) * fade
        outer = mpmath.exp(line(behind, mpmath.log(window)))
        return -mpmath.exp(line(behind, mpmath.log(-v))) + (law(-window) + outer) * fade

    def native(v, level):
        j, k, t = held([row[0] for row in triode], level)
        low = abs(native_level(triode[j], v))
        high = abs(native_level(triode[k], v))
        return mpmath.sign(v) * mpmath.exp((1 - t) * mpmath.log(low) + t * mpmath.log(high))

    # the power pass lands on the same nodes as the current pass, so each value is kept
    values = {}

    def current(theta):
        if theta not in values:
            drive = a * mpmath.cos(theta)
            v = drive - step
            level = source + gain * drive
            if v == 0:
                values[theta] = mpmath.mpf(0)
            elif triode and line(thresholds, level) < 0:
                values[theta] = native(v, level)
            elif v > 0:
                values[theta] = forward(v, level)
            else:
                values[theta] = -backward(-v, level)
        return values[theta]

    grid = sorted({x for points in reverse for x, _ in points})
    levels = [step, step + chain.vfit] + [step - mpmath.exp(x) for x in grid]
    if triode:
        levels += [step + window, step - window] + [step + row[1] for row in triode]
    if gain != 0.0:
        kinks = set(chain.levels) | set(chain.reverse_levels) | set(chain.triode_levels) | set(chain.crossings)
        levels += [(float(x) - source) / gain for x in kinks]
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
        def surplus(step):
            return high_means(chain, va, step, 0.0, 0.0)[0] - n * step / chain.rl

        # past its last point the reverse table runs on along its end segment, so far above the
        # answer the reverse current outweighs the forward one at every step. such a Va counts as
        # no output, which draws more than pin and keeps the search for Va bracketed
        at_zero = surplus(0.0)
        if at_zero <= 0.0:
            return 0.0
        return n * bisect(surplus, 0.0, va, tolerance=1e-11, ends=(at_zero, surplus(va)))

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
