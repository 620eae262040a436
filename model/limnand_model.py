import math
from dataclasses import dataclass

CODES = 32
BIST_READS = 512        # 16 words x 16 bits x (checkerboard, inverse) at one code
FAIL_EXPECTED = 0.5     # expected errors over the BIST's reads at which a code fails
LOG10_FAIL_BER = math.log10(FAIL_EXPECTED / BIST_READS)


# TAIL PROBABILITY
def log10_q(x):
    """log10 of Q(x) = P(N(0, 1) > x), finite for every real x."""
    if x < 30:
        return math.log10(0.5 * math.erfc(x / math.sqrt(2)))
    # Q(x) = phi(x) / x * (1 - 1/x^2 + 3/x^4 - 15/x^6 ...), which erfc cannot reach
    # past x = 38 without underflow.
    series = 1 - 1 / x**2 + 3 / x**4 - 15 / x**6 + 105 / x**8
    return (-x * x / 2 - math.log(x * math.sqrt(2 * math.pi)) + math.log(series)) / math.log(10)


def q_function(x):
    """Q(x), which reads 0.0 once it falls below the smallest double."""
    return 0.5 * math.erfc(x / math.sqrt(2))


def format_probability(log10_value):
    """A probability from its log10, written out even where a double would underflow."""
    exponent = math.floor(log10_value)
    mantissa = 10 ** (log10_value - exponent)
    if mantissa >= 9.9995:
        mantissa, exponent = 1.0, exponent + 1
    return f"{mantissa:.3f}e{exponent:+d}"


# INTERPOLATION IN VREF
def interpolate(level, points):
    """Piecewise linear in VREF through (level, value) points, held flat outside them."""
    ordered = sorted(points)
    if not ordered:
        raise ValueError("no points to interpolate")
    for (low_level, low_value), (high_level, high_value) in zip(ordered, ordered[1:]):
        if high_level <= low_level and high_value != low_value:
            raise ValueError("two values at one interpolation level")
    if level <= ordered[0][0]:
        return ordered[0][1]
    for (low_level, low_value), (high_level, high_value) in zip(ordered, ordered[1:]):
        if level <= high_level:
            return low_value + (high_value - low_value) * (level - low_level) / (high_level - low_level)
    return ordered[-1][1]


# DAC
def steps(vref):
    """VREF falls as the code rises, so step k is VREF(k) - VREF(k + 1)."""
    return [vref[k] - vref[k + 1] for k in range(len(vref) - 1)]


def step_error(vref):
    """Half the largest departure of a step from the mean step."""
    found = steps(vref)
    mean = (vref[0] - vref[-1]) / len(found)
    return max(abs(step - mean) for step in found) / 2


# MARGIN AND ERROR RATE
def margin(v0, v1, vref):
    """Smaller gap between a read bitline and VREF at the sense instant."""
    return min(v1 - vref, vref - v0)


@dataclass
class Kick:
    """Signed moves of the read-1 RBL, the read-0 RBL and VREF at the SAE 50% point of one
    read, comparators firing against held in reset, with VREF at level."""
    level: float
    one: float
    zero: float
    ref: float


@dataclass
class Parameters:
    vdd: float
    v0: float                 # read-0 RBL at the sense instant, comparators in reset
    v1: float                 # read-1 RBL at the sense instant, comparators in reset
    vref: list                # static DAC transfer, codes 0 to 31
    kicks: tuple              # for each read, Kick points at VREF levels that bracket the codes
    trip: tuple               # ((level, V_trip), ...), nominal trip point of INP - INM
    history: tuple
    sigma_os: tuple
    sigma_n: float
    ripple: float
    dead: float = 0.0         # share of mismatch samples with no trip point at all
    resolves: tuple = (-math.inf, math.inf)   # VREF range where the comparator has a trip point

    def __post_init__(self):
        if len(self.vref) != CODES:
            raise ValueError(f"the DAC transfer has {len(self.vref)} codes, not {CODES}")
        if not self.kicks or not all(self.kicks):
            raise ValueError("every read needs at least one kick point")
        if not 0 <= self.dead <= 1:
            raise ValueError(f"a dead share of {self.dead} is no fraction")


def kick_at(points, level):
    return Kick(level, *(interpolate(level, [(point.level, getattr(point, name)) for point in points])
                         for name in ("one", "zero", "ref")))


def read_margins(v0, v1, vref, kicks):
    """RBL - VREF of a read-1 and VREF - RBL of a read-0 at the SAE 50% point, each the
    smaller over the reads, with every line moved by its kick."""
    margin_one = margin_zero = math.inf
    for points in kicks:
        kick = kick_at(points, vref)
        margin_one = min(margin_one, v1 + kick.one - vref - kick.ref)
        margin_zero = min(margin_zero, vref + kick.ref - v0 - kick.zero)
    return margin_one, margin_zero


@dataclass
class CodeResult:
    code: int
    vref: float
    margin_one: float
    margin_zero: float
    gap_one: float
    gap_zero: float
    sigma: float
    log10_ber: float

    @property
    def margin(self):
        return min(self.margin_one, self.margin_zero)

    @property
    def ber(self):
        return 10 ** self.log10_ber

    @property
    def passes(self):
        return self.log10_ber < LOG10_FAIL_BER


def evaluate(parameters, code):
    p = parameters
    vref = p.vref[code]
    losses = abs(interpolate(vref, p.history)) + p.ripple + step_error(p.vref)
    trip = interpolate(vref, p.trip)
    margin_one, margin_zero = read_margins(p.v0, p.v1, vref, p.kicks)
    gap_one = margin_one - trip - losses
    gap_zero = margin_zero + trip - losses
    sigma = math.hypot(interpolate(vref, p.sigma_os), p.sigma_n)
    if sigma <= 0:
        raise ValueError("the offset and noise sigma must not both be zero")
    worse = max(log10_q(gap_one / sigma), log10_q(gap_zero / sigma))
    if not p.resolves[0] <= vref <= p.resolves[1]:
        # A comparator that resolves nothing reads one value, wrong on half the reads.
        worse = math.log10(0.5)
    elif p.dead:
        # So does a sample with no trip point, in its share of the comparators.
        worse = math.log10(p.dead * 0.5 + (1 - p.dead) * 10 ** worse)
    return CodeResult(code, vref, margin_one, margin_zero, gap_one, gap_zero, sigma, worse)


def evaluate_all(parameters):
    return [evaluate(parameters, code) for code in range(CODES)]


# WINDOW AND BIST
def pass_mask(results):
    return sum(1 << result.code for result in results if result.passes)


def window(mask):
    """Lowest and highest passing codes, or None where no code passes."""
    passing = [code for code in range(CODES) if mask >> code & 1]
    return (passing[0], passing[-1]) if passing else None


def expected_bist(mask):
    """What the BIST must return for a macro that passes exactly the codes in mask."""
    found = window(mask)
    if found is None:
        return {"none": 1}
    low, high = found
    hole = any(not mask >> code & 1 for code in range(low, high + 1))
    return {"low": low, "high": high, "code": (low + high) // 2, "clipped": int(low == 0 or high == CODES - 1),
            "hole": int(hole), "none": 0}


def bist_failures(mask, returned):
    """Results that differ from the expected ones, plus one for a failing returned code while some code passes.

    With no passing code only the none flag is judged.
    """
    expected = expected_bist(mask)
    failures = sum(returned.get(name) != value for name, value in expected.items())
    code = returned.get("code")
    if not expected["none"] and not (code in range(CODES) and mask >> code & 1):
        failures += 1
    return failures
