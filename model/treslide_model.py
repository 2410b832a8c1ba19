# ==============================================================================
# treslide_model.py   crossing time and error rate of the treslide race
# ==============================================================================
import bisect
import math

BOLTZMANN_OVER_Q = 8.617333e-5     # V/K
ROWS = 10
CALIBRATION_COUNT = 5
MID_CODE = 8
TRIM_STEPS = 8                      # codes per unit
TRIM_BITS = 4
MARGINS = [0.25 * k for k in range(1, 9)]
HALF_UNIT = 0.5                     # reference's extra current in normal mode
COLUMNS = 8                         # columns beside the reference


class ModelError(Exception):
    pass


# ------------------------------------------------------------------------------
# block results file
# ------------------------------------------------------------------------------
# "name = number" lines for scalars, and "[table]" headings followed by rows of
# numbers. Comments start with #.
SCALARS = [
    "temperature_c",
    "unit_current_a", "unit_vbp_v", "column_current_a",
    "leak_one_a", "leak_two_a",
    "sink_drain_v",
    "replica_v",
    "line_units", "line_hold_v", "line_gate_v",
    "line_low_v", "line_high_v", "line_t_low_s", "line_t_high_s",
    "line_v_trip", "line_lead_s", "line_t_det_s", "line_t_win_s", "line_t_inh_s",
]
TABLES = {
    "unit_bias": 2,          # reference swept: vbp (V), unit current (A)
    "unit_mismatch": 2,      # seed, unit current (A)
    "sink_gate": 2,          # gate (V), saturation current at sink_drain_v (A)
    "sink_grid": 5,          # gate (V), drain (V), current (A), dQd/dVd (F), -dQd/dVg (F)
    "column_line": 3,        # line (V), column current at count 5 (A), one off cell (A)
    "sink_mismatch": 2,      # seed, sink current (A)
    "ramp": 3,               # time from the race start (s), ramp (V), vbp (V)
    "noise": 2,              # frequency (Hz), line current noise density (A/sqrt(Hz))
}


def read_results(text):
    """Scalars and tables of a block results file. Anything missing, unknown
    or not a finite number is an error."""
    scalars, tables, table = {}, {}, None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        if line.startswith("[") and line.endswith("]"):
            table = line[1:-1].strip()
            if table not in TABLES:
                raise ModelError(f"line {number}: unknown table '{table}'")
            if table in tables:
                raise ModelError(f"line {number}: table '{table}' given twice")
            tables[table] = []
            continue
        if "=" in line:
            name, word = (part.strip() for part in line.split("=", 1))
            if name not in SCALARS:
                raise ModelError(f"line {number}: unknown figure '{name}'")
            scalars[name] = _number(word, number)
            table = None
            continue
        if table is None:
            raise ModelError(f"line {number}: '{line}' is outside any table")
        row = [_number(word, number) for word in line.split()]
        if len(row) != TABLES[table]:
            raise ModelError(f"line {number}: {len(row)} columns in '{table}', "
                             f"{TABLES[table]} expected")
        tables[table].append(row)

    missing = [name for name in SCALARS if name not in scalars]
    missing += [f"[{name}]" for name in TABLES if not tables.get(name)]
    if missing:
        raise ModelError("missing from the block results: " + ", ".join(missing))
    return scalars, tables


def write_results(scalars, tables, title):
    lines = [f"# {title}"]
    for name in SCALARS:
        lines.append(f"{name:<18s} = {scalars[name]:.9g}")
    for name in TABLES:
        lines.append(f"[{name}]")
        lines += ["  ".join(f"{value:.9g}" for value in row) for row in tables[name]]
    return "\n".join(lines) + "\n"


def _number(word, line):
    try:
        value = float(word)
    except ValueError:
        raise ModelError(f"line {line}: '{word}' is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"line {line}: '{word}' is not finite")
    return value


# ------------------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------------------
def interpolate(xs, ys, x):
    """Linear interpolation, held at the end values."""
    if x <= xs[0]:
        return ys[0]
    if x >= xs[-1]:
        return ys[-1]
    k = bisect.bisect_right(xs, x)
    return ys[k - 1] + (ys[k] - ys[k - 1]) * (x - xs[k - 1]) / (xs[k] - xs[k - 1])


def line_fit(points):
    """Least-squares slope and intercept."""
    count = len(points)
    if count < 2:
        raise ModelError("a line fit needs two points or more")
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if spread == 0:
        raise ModelError("a line fit needs two distinct abscissae")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    return slope, mean_y - slope * mean_x


def relative_sigma(rows):
    """Spread of each seed's samples about that seed's mean, pooled."""
    seeds = {}
    for seed, value in rows:
        seeds.setdefault(seed, []).append(value)
    squares, freedom = 0.0, 0
    for values in seeds.values():
        if len(values) < 2:
            raise ModelError("a mismatch seed needs two samples or more")
        mean = sum(values) / len(values)
        if mean <= 0:
            raise ModelError("mismatch samples must be positive currents")
        squares += sum((value / mean - 1) ** 2 for value in values)
        freedom += len(values) - 1
    return math.sqrt(squares / freedom)


def normal_tail(x):
    """Probability that a standard normal variable exceeds x."""
    return 0.5 * math.erfc(x / math.sqrt(2))


# ------------------------------------------------------------------------------
# decisions between lines
# ------------------------------------------------------------------------------
def line_leakage(weights, rows, leak_one, leak_two):
    """Units that a line's cells source, and the leakage of their off switches
    (A), from the cells' weights and the rows that are on.

    A cell of weight 1 whose row is on sources a unit. Weight 1 with its row
    off, or weight 0 with its row on, leaks through one off switch; weight 0
    with its row off leaks through two in series."""
    if len(weights) != ROWS or len(rows) != ROWS:
        raise ModelError(f"a line has {ROWS} cells and {ROWS} rows")
    if any(value not in (0, 1) for value in list(weights) + list(rows)):
        raise ModelError("weights and rows are 0 or 1")
    units, leakage = 0, 0.0
    for weight, on in zip(weights, rows):
        if weight and on:
            units += 1
        elif weight != on:
            leakage += leak_one
        else:
            leakage += leak_two
    return units, leakage


# Row states of the worst patterns, as (row on, weight in the line that
# should win, weight in the line that should lose).
# Two columns at a count hold ones on its rows; elsewhere either may hold
# either weight where the row is off, and both zeros where it is on.
PAIR_FREE = [(0, 0, 0), (0, 0, 1), (0, 1, 0), (0, 1, 1), (1, 0, 0)]
# none: the reference wins and holds zeros in normal mode; the empty column
# may hold ones only where the row is off.
NONE_FREE = [(1, 0, 0), (0, 0, 0), (0, 0, 1)]
# one against none: the column wins with its one on the active row, where the
# reference holds a zero; elsewhere the column may hold ones where the row is off.
ONE_FIXED = [(1, 1, 0)]
ONE_FREE = [(1, 0, 0), (0, 0, 0), (0, 1, 0)]


def differing_rows(count):
    """Chance of each number d of rows in which a column's race differs from
    its calibration rows 0 to 4, its count rows drawn at random:
    d = count + 5 - 2j, j of them among the calibration rows."""
    if not 0 <= count <= ROWS:
        raise ModelError(f"a count lies between 0 and {ROWS}")
    spare = ROWS - CALIBRATION_COUNT
    total = math.comb(ROWS, count)
    return {count + CALIBRATION_COUNT - 2 * j:
            math.comb(CALIBRATION_COUNT, j) * math.comb(spare, count - j) / total
            for j in range(max(0, count - spare), min(count, CALIBRATION_COUNT) + 1)}


def any_line_wins(lines, margins, own, shared, span=10.0, per_sigma=40):
    """Probability that any of several lines takes a decision that one other
    line should win.

    A line's margin is one of margins, given as (weight, margin) pairs whose
    weights add to 1. Its own terms are normal with sigma own, independent of
    the other lines'; the winning line's terms are normal with sigma shared and
    move every margin alike. With that shared deviation s given, a line fails
    with p(s) = sum w Q((m - s) / own), and at least one of them with
    1 - (1 - p(s))^lines, which is averaged over s on a fine grid."""
    if lines < 1 or not own > 0 or shared < 0:
        raise ModelError("a decision needs a line or more and a positive own sigma")
    if abs(sum(weight for weight, _ in margins) - 1) > 1e-9:
        raise ModelError("the margin weights must add to 1")

    def any_fails(s):
        p = sum(weight * normal_tail((m - s) / own) for weight, m in margins)
        return 1.0 if p >= 1 else -math.expm1(lines * math.log1p(-p))

    if shared == 0:
        return any_fails(0.0)
    # the grid resolves the narrower of the two spreads
    top = span + max(0.0, max(m for _, m in margins)) / shared
    steps = math.ceil((top + span) * per_sigma * max(1.0, shared / own))
    if steps > 100000:
        raise ModelError("the shared sigma is too wide against a line's own for the grid")
    width = (top + span) / steps
    total = 0.0
    for k in range(steps + 1):
        z = -span + k * width
        share = 0.5 if k in (0, steps) else 1.0
        total += share * math.exp(-z * z / 2) * any_fails(z * shared)
    return total * width / math.sqrt(2 * math.pi)


def increasing(rows, name):
    xs = [row[0] for row in rows]
    if any(b <= a for a, b in zip(xs, xs[1:])):
        raise ModelError(f"[{name}] must rise in its first column")
    return xs


def bracket(xs, x):
    """Index of the segment holding x and the fraction along it, held at the ends."""
    if x <= xs[0]:
        return 0, 0.0
    if x >= xs[-1]:
        return len(xs) - 2, 1.0
    k = bisect.bisect_right(xs, x) - 1
    return k, (x - xs[k]) / (xs[k + 1] - xs[k])


class SinkGrid:
    """Sink current, drain capacitance and gate coupling over gate and drain.

    The current is interpolated on its logarithm along the gate wherever it is
    positive, and linearly along the drain."""

    def __init__(self, rows):
        self.gates = sorted({row[0] for row in rows})
        self.drains = sorted({row[1] for row in rows})
        cells = {(row[0], row[1]): row[2:] for row in rows}
        if (len(self.gates) < 2 or len(self.drains) < 2 or len(cells) != len(rows)
                or len(cells) != len(self.gates) * len(self.drains)):
            raise ModelError("[sink_grid] must hold every gate level at every drain level once")
        self.logarithmic, self.current, self.capacitance, self.coupling = [], [], [], []
        for drain in self.drains:
            column = [cells[(gate, drain)] for gate in self.gates]
            currents = [current for current, _, _ in column]
            positive = all(current > 0 for current in currents)
            if drain > 0 and not positive:
                raise ModelError("[sink_grid] currents must be positive above 0 V on the drain")
            if positive and any(b <= a for a, b in zip(currents, currents[1:])):
                raise ModelError("[sink_grid] current must rise with the gate")
            self.logarithmic.append(positive)
            self.current.append([math.log(c) if positive else c for c in currents])
            self.capacitance.append([capacitance for _, capacitance, _ in column])
            self.coupling.append([coupling for _, _, coupling in column])

    def at(self, gate, drain):
        """Current (A), drain capacitance (F) and gate coupling (F)."""
        i, f = bracket(self.gates, gate)
        j, h = bracket(self.drains, drain)
        values = []
        for k in (j, j + 1):
            current = self.current[k][i] + (self.current[k][i + 1] - self.current[k][i]) * f
            if self.logarithmic[k]:
                current = math.exp(current)
            capacitance = self.capacitance[k][i] + (self.capacitance[k][i + 1]
                                                    - self.capacitance[k][i]) * f
            coupling = self.coupling[k][i] + (self.coupling[k][i + 1] - self.coupling[k][i]) * f
            values.append((current, capacitance, coupling))
        return tuple(a + (b - a) * h for a, b in zip(*values))


# ------------------------------------------------------------------------------
# model
# ------------------------------------------------------------------------------
class Treslide:
    """One corner's race, from its block results."""

    def __init__(self, scalars, tables):
        self.thermal_voltage = BOLTZMANN_OVER_Q * (scalars["temperature_c"] + 273.15)

        # unit source, its bias and the off cells
        self.unit_current = scalars["unit_current_a"]
        self.unit_vbp = scalars["unit_vbp_v"]
        bias = sorted(tables["unit_bias"], key=lambda row: row[1])
        slope, _ = line_fit([(math.log(current), vbp) for vbp, current in bias])
        # vbp falls as the unit current rises
        if slope >= 0 or self.unit_current <= 0:
            raise ModelError("the unit current must rise as vbp falls")
        self.unit_slope = -slope
        self.unit_sigma = relative_sigma(tables["unit_mismatch"])
        self.leak_one = scalars["leak_one_a"]
        self.leak_two = scalars["leak_two_a"]

        # sink: saturation current against gate, and the grid the race runs on
        gate = tables["sink_gate"]
        self.sink_gate = increasing(gate, "sink_gate")
        if any(current <= 0 for _, current in gate):
            raise ModelError("[sink_gate] currents must be positive")
        self.sink_log_current = [math.log(current) for _, current in gate]
        if any(b <= a for a, b in zip(self.sink_log_current, self.sink_log_current[1:])):
            raise ModelError("[sink_gate] current must rise with the gate")
        self.grid = SinkGrid(tables["sink_grid"])
        self.sink_sigma = relative_sigma(tables["sink_mismatch"])

        # ramp as simulated with its loads, and the vbp excursion over the race
        ramp = tables["ramp"]
        self.ramp_time = increasing(ramp, "ramp")
        self.ramp_level = [level for _, level, _ in ramp]
        self.vbp_shift = [vbp - ramp[0][2] for _, _, vbp in ramp]
        falling_time, falling_level = [], []
        for t, level in zip(self.ramp_time, self.ramp_level):
            if not falling_level or level < falling_level[-1]:
                falling_time.append(t)
                falling_level.append(level)
        if len(falling_level) < 2 or self.ramp_time[-1] < 4e-6:
            raise ModelError("the ramp must fall over a race of 4 us at least")
        self.falling_time = falling_time[::-1]
        self.falling_level = falling_level[::-1]
        self.ramp_slope = (self.ramp(0.5e-6) - self.ramp(4e-6)) / 3.5e-6
        self.replica = scalars["replica_v"]
        self.vbp_race = ramp[0][2]
        self.vbp_excursion = max(abs(s) for t, s in zip(self.ramp_time, self.vbp_shift)
                                 if t <= 6e-6)

        # summing line: charged on a known current with the sink off, then
        # brought to the detector slowly with the sink held on
        line_units = scalars["line_units"]
        self.line_units = line_units
        self.line_hold = scalars["line_hold_v"]
        self.leakage = scalars["column_current_a"] - line_units * self.unit_current
        # The leakage follows the line, mostly through the off switches, so the
        # column is swept over the line voltage. Every row that is off leaks
        # through its open row switch.
        column_line = tables["column_line"]
        self.line_voltage = increasing(column_line, "column_line")
        # The sink is off but not dead in this sweep, and the grid counts it in
        # the race, so its current at that gate is added back.
        gate_off = scalars["line_gate_v"]
        self.line_leakage = [current + self.grid.at(gate_off, voltage)[0]
                             - line_units * self.unit_current
                             - (ROWS - CALIBRATION_COUNT) * off
                             for voltage, current, off in column_line]
        self.line_leak_one = [off for _, _, off in column_line]

        rise = scalars["line_t_high_s"] - scalars["line_t_low_s"]
        if rise <= 0:
            raise ModelError("the summing line must rise from its low level to its high one")
        line_slope = (scalars["line_high_v"] - scalars["line_low_v"]) / rise
        middle = (scalars["line_low_v"] + scalars["line_high_v"]) / 2
        charging = interpolate(self.line_voltage, [row[1] for row in column_line], middle)
        self.line_capacitance = charging / line_slope
        # The grid carries the sink's own drain capacitance, so the part that
        # the line run saw with the sink off is taken out of the line.
        self.bare_capacitance = (self.line_capacitance
                                 - self.grid.at(scalars["line_gate_v"], middle)[1])
        if self.bare_capacitance <= 0:
            raise ModelError("the line without its sink must keep a positive capacitance")
        self.trip = scalars["line_v_trip"]
        self.detector_lead = scalars["line_lead_s"]
        if not 0 < self.trip < 2 or self.detector_lead < 0:
            raise ModelError("the detector trip must be a line voltage taken before its output")
        self.latch_delay = scalars["line_t_win_s"] - scalars["line_t_det_s"]
        self.inhibit_delay = scalars["line_t_inh_s"] - scalars["line_t_det_s"]
        if self.latch_delay <= 0 or self.inhibit_delay <= 0:
            raise ModelError("the latch and the inhibit must follow the detector")

        noise = tables["noise"]
        self.noise_frequency = increasing(noise, "noise")
        self.noise_densities = [density for _, density in noise]
        if self.noise_frequency[0] <= 0 or any(not d > 0 for d in self.noise_densities):
            raise ModelError("[noise] densities must be positive")

    # --------------------------------------------------------------------------
    # equations
    # --------------------------------------------------------------------------
    def ramp(self, t):
        return interpolate(self.ramp_time, self.ramp_level, t)

    def ramp_rate(self, t, half=50e-9):
        early = max(t - half, 0.0)
        return (self.ramp(t + half) - self.ramp(early)) / (t + half - early)

    def ramp_time_at(self, level):
        """First time at which the ramp falls to a level."""
        return interpolate(self.falling_level, self.falling_time, level)

    def unit(self, t):
        """I_u exp(-dvbp / (n_p U_T)), with dvbp the common excursion of vbp."""
        shift = interpolate(self.ramp_time, self.vbp_shift, t) + self.vbp_race - self.unit_vbp
        return self.unit_current * math.exp(-shift / self.unit_slope)

    def sink(self, gate, line):
        return self.grid.at(gate, line)[0]

    def sink_gate_for(self, current):
        return interpolate(self.sink_log_current, self.sink_gate, math.log(current))

    def sink_slope(self, current):
        """Local n U_T of the sink at a current."""
        log_current = math.log(current)
        step = 0.05
        low = interpolate(self.sink_log_current, self.sink_gate, log_current - step)
        high = interpolate(self.sink_log_current, self.sink_gate, log_current + step)
        return (high - low) / (2 * step)

    def column_leakage(self, count, voltage):
        """Leakage onto the line of a column of ones with count rows on."""
        k, f = bracket(self.line_voltage, voltage)
        fixed = self.line_leakage[k] + (self.line_leakage[k + 1] - self.line_leakage[k]) * f
        off = self.line_leak_one[k] + (self.line_leak_one[k + 1] - self.line_leak_one[k]) * f
        return fixed + (ROWS - count) * off

    def crossing_point(self, units, count=CALIBRATION_COUNT):
        """Time at which the sink's saturation current falls to the column's,
        the vbp excursion left out."""
        current = units * self.unit_current + self.column_leakage(count, self.line_hold)
        return self.ramp_time_at(self.sink_gate_for(current))

    def line_current(self, units, t, voltage, count=CALIBRATION_COUNT):
        """Net current into the line and the capacitance it charges.

        The sink's drain charge moves with both its terminals: the falling ramp
        draws coupling * dV_ramp/dt out through the drain, and the drain's own
        capacitance, large while the sink is in triode, adds to the line's."""
        current, capacitance, coupling = self.grid.at(self.ramp(t), voltage)
        net = (units * self.unit(t) + self.column_leakage(count, voltage) - current
               + coupling * self.ramp_rate(t))
        return net, self.bare_capacitance + capacitance

    def trip_time(self, units, count=CALIBRATION_COUNT, step=0.25e-9):
        """Detector output after the race start: the line charges from 0 V to
        V_trip, and the output follows its lead later."""
        voltage, t = 0.0, 0.0
        while voltage < self.trip:
            net, capacitance = self.line_current(units, t, voltage, count)
            voltage = max(voltage + net * step / capacitance, 0.0)
            t += step
            if t > self.ramp_time[-1]:
                raise ModelError(f"{units:g} units do not trip within the simulated ramp")
        return t + self.detector_lead

    def crossing(self, count, code=MID_CODE):
        return self.trip_time(count + code / TRIM_STEPS, count)

    def count_spacing(self, count=CALIBRATION_COUNT, code=MID_CODE):
        return self.crossing(count, code) - self.crossing(count + 1, code)

    # --------------------------------------------------------------------------
    # noise (estimate: ngspice has no periodic noise analysis)
    # --------------------------------------------------------------------------
    def noise_density(self, frequency):
        """Line current noise density, log-log between analysis points."""
        log_density = interpolate([math.log(f) for f in self.noise_frequency],
                                  [math.log(d) for d in self.noise_densities],
                                  math.log(frequency))
        return math.exp(log_density)

    def noise_charge(self, window):
        """Charge noise of the line integrated over a window T:
        sigma_Q^2 = integral S_i(f) sin^2(pi f T) / (pi f)^2 df."""
        def weight(f):
            return window ** 2 if f == 0 else (math.sin(math.pi * f * window) / (math.pi * f)) ** 2

        # below 0.1 / T the window is flat, and the analysis points carry the
        # flicker noise
        split = 0.1 / window
        low = [f for f in self.noise_frequency if f < split] + [split]
        total = sum(0.5 * (self.noise_density(a) ** 2 * weight(a)
                           + self.noise_density(b) ** 2 * weight(b)) * (b - a)
                    for a, b in zip(low, low[1:]))

        # The window's lobes are narrower than the analysis steps above it,
        # so that band is integrated on a fine grid, and beyond 50 / T on the
        # lobes' mean of 1 / (2 pi^2 f^2).
        top, steps = 50 / window, 5000
        width = (top - split) / steps
        for k in range(steps + 1):
            f = split + k * width
            share = 0.5 if k in (0, steps) else 1.0
            total += share * self.noise_density(f) ** 2 * weight(f) * width
        total += self.noise_density(top) ** 2 / (2 * math.pi ** 2 * top)
        return math.sqrt(total)

    def jitter(self, units, count=CALIBRATION_COUNT):
        """Line noise charge at the trip (C rms) and the trip jitter it gives (s)."""
        trip = self.trip_time(units, count) - self.detector_lead
        window = trip - self.crossing_point(units, count)
        if window <= 0:
            raise ModelError(f"{units:g} units trip before their crossing point")
        charge = self.noise_charge(window)
        excess, _ = self.line_current(units, trip, self.trip, count)
        if excess <= 0:
            raise ModelError("the line carries no excess current at its trip")
        return charge, charge / excess

    def noise(self, count=CALIBRATION_COUNT):
        """Line noise at the trip (V rms) and the jitter it gives, in counts."""
        charge, jitter = self.jitter(count + MID_CODE / TRIM_STEPS)
        return charge / self.line_capacitance, jitter / self.count_spacing(count)

    def level_noise(self, units, count=CALIBRATION_COUNT, step=1 / TRIM_STEPS):
        """Trip jitter and the inhibit delay of a line at a level, in units,
        with count rows on."""
        _, jitter = self.jitter(units, count)
        per_unit = (self.trip_time(units - step / 2, count)
                    - self.trip_time(units + step / 2, count)) / step
        if per_unit <= 0:
            raise ModelError(f"the trip must come sooner above {units:g} units")
        return jitter / per_unit, self.inhibit_delay / per_unit

    # --------------------------------------------------------------------------
    # leakage of the worst weight pattern
    # --------------------------------------------------------------------------
    def leak_shift(self, states):
        """Leakage of the line that should lose less that of the line that
        should win, in units, over rows given as (row on, winner's weight,
        loser's weight)."""
        rows = [on for on, _, _ in states]
        _, winner = line_leakage([weight for _, weight, _ in states], rows,
                                 self.leak_one, self.leak_two)
        _, loser = line_leakage([weight for _, _, weight in states], rows,
                                self.leak_one, self.leak_two)
        return (loser - winner) / self.unit_current

    def worst_shift(self, fixed, free):
        """Largest leak_shift over the patterns that begin with the fixed rows.
        The other rows are alike and their leakage adds, so the worst pattern
        puts every one of them in the free state that favours the loser most."""
        return max(self.leak_shift(fixed + [state] * (ROWS - len(fixed))) for state in free)

    # --------------------------------------------------------------------------
    # error rate after trim
    # --------------------------------------------------------------------------
    def race_terms(self, count=CALIBRATION_COUNT):
        """Terms of a race between two columns at a count, in units.

        A column at count N reads (N + 1) + (N - 5)(ln s_ref - ln s) units after
        calibration, s its sink and s_ref the reference's. The reference's sink
        is common to the two columns, so their sink gain differs by
        |N - 5| sqrt(2) sigma(sink). The worst pattern's off rows favour the
        runner-up: it holds ones there (one off switch each), the top column
        zeros (two in series), (10 - N)(I_leak1 - I_leak2) in all."""
        if not 1 <= count <= ROWS:
            raise ModelError(f"a race between two columns needs a count of 1 to {ROWS}")
        calibration_noise, _ = self.level_noise(CALIBRATION_COUNT + MID_CODE / TRIM_STEPS)
        race_noise, window = self.level_noise(count + MID_CODE / TRIM_STEPS, count)
        return {
            "gain": abs(count - CALIBRATION_COUNT) * math.sqrt(2) * self.sink_sigma,
            "calibration_noise": calibration_noise,
            "race_noise": race_noise,
            "window": window,
            "leak_shift": self.worst_shift([(1, 1, 1)] * count, PAIR_FREE),
            "differing_rows": differing_rows(count),
        }

    def error_rate(self, margins=MARGINS, count=CALIBRATION_COUNT):
        """Probability that the runner-up trips first, or within the inhibit
        delay of the top column, against the margin between them in counts,
        for two columns at a count.

        Both columns carry count active units on rows drawn at random and are
        trimmed against the same reference on rows 0 to 4. A column whose race
        rows differ from the calibration rows in d places keeps the mismatch of
        d units. Its trim leaves it 0 to 1 LSB weak (uniform), and noise enters
        once in its last calibration race, at count 5, and once in the race
        itself. The sink gain and the worst pattern's leakage are those of
        race_terms; the reference drops out otherwise, because both columns are
        trimmed to it."""
        terms = self.race_terms(count)
        noise = terms["calibration_noise"] ** 2 + terms["race_noise"] ** 2
        gain = terms["gain"]
        offset = terms["leak_shift"] + terms["window"]
        step = 1 / TRIM_STEPS
        rows = terms["differing_rows"]

        # the two trim residuals differ by a triangular amount on +-1 LSB
        points = 201
        offsets = [step * (2 * j / (points - 1) - 1) for j in range(points)]
        density = [(1 - abs(x) / step) / step for x in offsets]
        width = 2 * step / (points - 1)

        rates = []
        for margin in margins:
            rate = 0.0
            for d_top, w_top in rows.items():
                for d_runner, w_runner in rows.items():
                    sigma = math.sqrt(gain ** 2 + (d_top + d_runner) * self.unit_sigma ** 2
                                      + 2 * noise)
                    tail = sum(d * normal_tail((margin - offset - x) / sigma)
                               for x, d in zip(offsets, density)) * width
                    rate += w_top * w_runner * tail
            rates.append(rate)
        return rates

    # --------------------------------------------------------------------------
    # none and one against none (estimates)
    # --------------------------------------------------------------------------
    def decisions(self):
        """Error rates of the none decision and of one count against none.

        In normal mode the reference holds zeros and reads its trim at mid-code
        and its extra half unit, 1.5 units. A column at count N reads
        (N + 1) + (N - 5)(ln s_ref - ln s) + (e_race - e_cal) + e_ref - u units
        after calibration: s and s_ref the column's and the reference's sinks,
        e_race and e_cal the unit errors of the column's race and calibration
        rows, e_ref those of the reference's five calibration rows, and u the
        trim residual, 0 to 1 LSB. The reference's terms (its sink, its five
        calibration units, its noise in the last calibration race and in the
        decision race) are shared by every column it races; a column's own
        terms are independent. Both lines are given the noise of the one whose
        trip decides.

        none: any of the eight empty columns that comes within the inhibit
        delay of the reference is an error. Worst pattern: every row off, the
        empty column holding ones (one off switch each), the reference zeros.
        one against none: the column of one active cell must beat the
        reference. Worst pattern: zeros elsewhere in the column; the
        reference's active row is on over its zero, one off switch."""
        step = 1 / TRIM_STEPS
        calibration, _ = self.level_noise(CALIBRATION_COUNT + MID_CODE / TRIM_STEPS)
        reference = MID_CODE / TRIM_STEPS + HALF_UNIT
        points = 201
        residuals = [(0.5 if j in (0, points - 1) else 1.0) / (points - 1)
                     for j in range(points)]
        results = {}
        for name, count, lines, fixed, free in (("none", 0, COLUMNS, [], NONE_FREE),
                                                 ("one", 1, 1, ONE_FIXED, ONE_FREE)):
            units = count + MID_CODE / TRIM_STEPS
            shift = self.worst_shift(fixed, free)
            if count == 0:
                # the empty column, u weak, must stay behind the reference
                deciding = reference
                sense = -1
                leak_shift = shift
            else:
                # the column, u weak, must beat the reference
                deciding = units
                sense = 1
                leak_shift = -shift
            noise, window = self.level_noise(deciding)
            sink = abs(count - CALIBRATION_COUNT) * self.sink_sigma
            shared = {"sink": sink, "rows": math.sqrt(CALIBRATION_COUNT) * self.unit_sigma,
                      "calibration_noise": calibration, "race_noise": noise}
            reference_sigma = math.sqrt(sum(value ** 2 for value in shared.values()))
            own_noise = calibration ** 2 + noise ** 2

            def margin(u):
                return sense * (units - u - reference) - shift - window

            margins = [(w, margin(step * j / (points - 1))) for j, w in enumerate(residuals)]
            rows = differing_rows(count)
            rate = single = 0.0
            column_variance = 0.0
            for d, w_d in rows.items():
                own = math.sqrt(sink ** 2 + d * self.unit_sigma ** 2 + own_noise)
                rate += w_d * any_line_wins(lines, margins, own, reference_sigma)
                single += w_d * any_line_wins(1, margins, own, reference_sigma)
                column_variance += w_d * own ** 2
            column_sigma = math.sqrt(column_variance)
            sigma = math.hypot(reference_sigma, column_sigma)
            worst = min(margin(0.0), margin(step))
            mean_rows = sum(w_d * d for d, w_d in rows.items())
            results[name] = {
                "gain_ln": math.sqrt(2) * self.sink_sigma,
                "gain": math.sqrt(2) * sink,
                "rows": math.sqrt(CALIBRATION_COUNT + mean_rows) * self.unit_sigma,
                "calibration_noise": math.sqrt(2) * calibration,
                "race_noise": math.sqrt(2) * noise,
                "reference_sigma": reference_sigma, "column_sigma": column_sigma,
                "sigma": sigma, "leak_shift": leak_shift, "window": window,
                "margin": worst, "margin_sigma": worst / sigma,
                "lines": lines, "single_rate": single, "rate": rate,
            }
        return results
