import math


class MeasureError(Exception):
    """A figure could not be measured."""


def load(path):
    """{column name: list of floats} of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")
    names = lines[0]
    columns = {name: [] for name in names}
    if len(columns) != len(names):
        raise MeasureError(f"{path}: a column name appears twice: {names}")
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise MeasureError(f"{path}, line {number}: {len(words)} values for {len(names)} columns")
        for name, word in zip(names, words):
            try:
                value = float(word)
            except ValueError:
                raise MeasureError(f"{path}, line {number}: '{word}' is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}, line {number}: {name} is {word}")
            columns[name].append(value)
    return columns


def column(data, name):
    """The column of that name; names are matched without case, as ngspice writes them."""
    for key, values in data.items():
        if key.lower() == name.lower():
            return values
    raise MeasureError(f"no column {name} among {sorted(data)}")


def crossings(t, v, level, edge):
    """Times at which v crosses level going up (edge 'rise') or down ('fall'), linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge is 'rise' or 'fall', not {edge!r}")
    if len(t) != len(v) or len(t) < 2:
        raise MeasureError("time and value differ in length, or hold fewer than two points")
    found = []
    for i in range(1, len(t)):
        a, b = v[i - 1] - level, v[i] - level
        if (edge == "rise" and a < 0 <= b) or (edge == "fall" and a >= 0 > b):
            found.append(t[i - 1] + (t[i] - t[i - 1]) * a / (a - b))
    return found


def value_at(t, v, when):
    """v at the time when, linearly interpolated; when must lie inside the run."""
    if not t or not t[0] <= when <= t[-1]:
        raise MeasureError(f"time {when:g} s lies outside the run ({t[0] if t else 'empty'} to {t[-1] if t else 'empty'})")
    low, high = 0, len(t) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if t[middle] <= when:
            low = middle
        else:
            high = middle
    if t[high] == t[low]:
        return v[low]
    return v[low] + (v[high] - v[low]) * (when - t[low]) / (t[high] - t[low])


def mean_between(t, v, start, stop):
    """Time average of v from start to stop (trapezoids on the simulator's own points)."""
    if not stop > start or start < t[0] or stop > t[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is empty or outside the run")
    points = [(start, value_at(t, v, start))]
    points += [(x, y) for x, y in zip(t, v) if start < x < stop]
    points.append((stop, value_at(t, v, stop)))
    area = sum((x1 - x0) * (y0 + y1) / 2 for (x0, y0), (x1, y1) in zip(points, points[1:]))
    return area / (stop - start)


def line_fit(x, y):
    """Least-squares line (offset, slope) through the points."""
    if len(x) != len(y) or len(x) < 3:
        raise MeasureError("a line fit needs at least three points, as many x as y")
    n = len(x)
    mx, my = sum(x) / n, sum(y) / n
    sxx = sum((a - mx) ** 2 for a in x)
    if sxx == 0:
        raise MeasureError("a line fit needs at least two distinct x")
    slope = sum((a - mx) * (b - my) for a, b in zip(x, y)) / sxx
    return my - slope * mx, slope


def max_line_deviation(x, y):
    """Largest distance of a point from the least-squares line, in y's unit."""
    offset, slope = line_fit(x, y)
    return max(abs(b - offset - slope * a) for a, b in zip(x, y))


def settle_time(t, v, start, final, band):
    """Time from start until v stays within band of final to the run's end; 0 if it never left."""
    if band <= 0:
        raise MeasureError("the settling band must be positive")
    if not t[0] <= start <= t[-1]:
        raise MeasureError(f"start {start:g} s lies outside the run")
    last_out = None
    for i in range(len(t)):
        if t[i] >= start and abs(v[i] - final) > band:
            last_out = i
    if last_out is None:
        return 0.0
    if last_out == len(t) - 1:
        raise MeasureError("the waveform is still outside the band at the end of the run")
    a, b = abs(v[last_out] - final) - band, abs(v[last_out + 1] - final) - band
    leave = t[last_out] + (t[last_out + 1] - t[last_out]) * a / (a - b)
    return max(leave, start) - start


def reads(data, vdig, before=10e-9):
    """(edge, pair, OUTS - OUTR, OUTR, OUTS) just before each fall of ST1 or ST2, in time order."""
    t = column(data, "time")
    outr, outs = column(data, "v(outr)"), column(data, "v(outs)")
    found = []
    for pair, name in ((1, "v(st1)"), (2, "v(st2)")):
        for edge in crossings(t, column(data, name), vdig / 2, "fall"):
            at = edge - before
            r, s = value_at(t, outr, at), value_at(t, outs, at)
            found.append((edge, pair, s - r, r, s))
    return sorted(found)


def band_power(freq, density, low, high, weight=None):
    """Integral of density^2 * weight df from low to high, by trapezoids."""
    if len(freq) != len(density) or len(freq) < 2:
        raise MeasureError("a noise spectrum needs at least two points, as many frequencies as densities")
    if any(b <= a for a, b in zip(freq, freq[1:])):
        raise MeasureError("the noise frequencies do not rise")
    if not freq[0] <= low < high <= freq[-1] * (1 + 1e-9):
        raise MeasureError(f"band {low:g} to {high:g} Hz lies outside the spectrum ({freq[0]:g} to {freq[-1]:g} Hz)")
    weight = weight or (lambda f: 1.0)
    points = [(f, d * d * weight(f)) for f, d in zip(freq, density) if low <= f <= high]
    if len(points) < 2:
        raise MeasureError(f"fewer than two spectrum points between {low:g} and {high:g} Hz")
    return sum((f1 - f0) * (p0 + p1) / 2 for (f0, p0), (f1, p1) in zip(points, points[1:]))


def cds_weight(period):
    """The power transfer of a difference of two samples taken `period` apart: 2 (1 - cos 2 pi f T)."""
    if period <= 0:
        raise MeasureError("the CDS interval must be positive")
    return lambda f: 2 * (1 - math.cos(2 * math.pi * f * period))


def interpolate(x, y, at):
    """y at x = at, linearly between the two points around it; x must rise and hold at."""
    if any(b <= a for a, b in zip(x, x[1:])):
        raise MeasureError("interpolation needs a rising x")
    return value_at(x, y, at)


def step_error(vin_r, out_r, vin_s, out_s, step):
    """(largest change of OUTS - OUTR when both samples move up by step, the S level where it occurs)."""
    if step <= 0:
        raise MeasureError("the step must be positive")
    base = interpolate(vin_r, out_r, vin_r[0] + step) - out_r[0]
    interpolate(vin_s, out_s, vin_s[0])  # S's input must rise
    worst = None
    for v, out in zip(vin_s, out_s):
        if v + step > vin_s[-1]:
            break
        error = value_at(vin_s, out_s, v + step) - out - base
        if worst is None or abs(error) > abs(worst[0]):
            worst = (error, v - vin_s[0])
    if worst is None:
        raise MeasureError("the sweep is shorter than the step")
    return abs(worst[0]), worst[1]


def poly_fit(x, y, order):
    """Least-squares coefficients [c0, c1, ...] of y = c0 + c1 x + ... + c_order x^order."""
    if order < 0 or len(x) != len(y) or len(x) < order + 2:
        raise MeasureError(f"a fit of order {order} needs at least {order + 2} points, as many x as y")
    size = order + 1
    matrix = [[sum(v ** (i + j) for v in x) for j in range(size)] + [sum(w * v ** i for v, w in zip(x, y))]
              for i in range(size)]
    for col in range(size):
        pivot = max(range(col, size), key=lambda r: abs(matrix[r][col]))
        if abs(matrix[pivot][col]) < 1e-300:
            raise MeasureError("the fit's points do not determine the polynomial (too few distinct x)")
        matrix[col], matrix[pivot] = matrix[pivot], matrix[col]
        for row in range(size):
            if row != col:
                factor = matrix[row][col] / matrix[col][col]
                matrix[row] = [a - factor * b for a, b in zip(matrix[row], matrix[col])]
    coefficients = [matrix[i][size] / matrix[i][i] for i in range(size)]
    if not all(math.isfinite(c) for c in coefficients):
        raise MeasureError("the fit did not give finite coefficients")
    return coefficients


def poly_value(coefficients, x):
    """c0 + c1 x + c2 x^2 + ... at x."""
    return sum(c * x ** i for i, c in enumerate(coefficients))
