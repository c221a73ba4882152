"""A trial's normalised margin on every row that its runs can judge, and the worst of them.

Rows come from the specification's table and the project's own configuration, so a limit lives
in one place only. A figure judged with samples (the crossing rows) is judged on the estimate:
the nominal crossing error plus and minus 3 sigma, sigma from sensitivities.
"""

import math
import tomllib
from dataclasses import dataclass

from . import design

LIMITS = design.ROOT / "signoff" / "folder.limits.toml"
PROJECT = design.ROOT / "signoff" / "folder.toml"
CORNERS = ["typical", "slow_cold", "slow_hot", "fast_cold", "fast_hot", "slow_fast_cold", "fast_slow_hot"]

# rows judged on the sensitivity estimate: figure -> the sigma that goes with it
SIGNED = {"dc.crossing_error_t1_mv": "sigma.t1_mv", "dc.crossing_error_t3_mv": "sigma.t3_mv"}
ABSOLUTE = "dc.crossing_error_mv"
AREA = "folder.area_um2"

# benches of which the trials give only some figures (the readout's currents from the sensitivity run)
PARTIAL = ("readout",)


class ScoreError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    low: float | None
    high: float | None
    corners: tuple


def rows(paths=(LIMITS, PROJECT)):
    """Every row that is not a stretch row, from the given configuration files."""
    found = []
    for path in paths:
        table = tomllib.loads(path.read_text())
        for spec in table.get("spec", []):
            if spec.get("stretch"):
                continue
            found.append(Row(spec["name"], spec["figure"], spec.get("min"), spec.get("max"),
                             tuple(spec.get("corners", CORNERS))))
    return found


def margin(value, low, high):
    """The normalised margin of a value against its limits: 0 on a limit, negative past it.

    A row whose two limits are equal (a count) has no margin to run out of, so it scores infinity
    when met and -1 when not.
    """
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise ScoreError(f"{value!r} is not a figure")
    if low is not None and high is not None and low == high:
        return math.inf if value == low else -1.0
    margins = []
    if low is not None:
        margins.append((value - low) / abs(low) if low else value)
    if high is not None:
        margins.append((high - value) / abs(high) if high else -value)
    if not margins:
        raise ScoreError("a row without limits")
    return min(margins)


def signed_range(mean, sigma):
    return mean - 3 * sigma, mean + 3 * sigma


def absolute_statistic(mean, sigma):
    """Mean plus 3 sigma of |e| for a normal e of the given mean and sigma (the folded normal)."""
    if sigma <= 0:
        return abs(mean)
    ratio = mean / sigma
    folded_mean = sigma * math.sqrt(2 / math.pi) * math.exp(-ratio ** 2 / 2) + mean * math.erf(ratio / math.sqrt(2))
    folded_sigma = math.sqrt(max(mean ** 2 + sigma ** 2 - folded_mean ** 2, 0.0))
    return folded_mean + 3 * folded_sigma


def judged(figures, row, corner):
    """The value of a row at a corner from a trial's figures, None where the trial did not run its bench."""
    # without both crossings the estimate is not run, and the dc figure alone already fails
    folded = figures.get("dc.crossings") == 2
    if row.figure in SIGNED:
        mean, sigma = figures.get(row.figure), figures.get(SIGNED[row.figure], None if folded else 0.0)
        if mean is None or sigma is None:
            return None
        low, high = signed_range(mean, sigma)
        # the end that lies nearer its limit
        return low if margin(low, row.low, row.high) < margin(high, row.low, row.high) else high
    if row.figure == ABSOLUTE:
        pairs = [(figures.get(figure), figures.get(sigma, None if folded else 0.0)) for figure, sigma in SIGNED.items()]
        if any(value is None for pair in pairs for value in pair):
            return None
        return max(absolute_statistic(mean, sigma) for mean, sigma in pairs)
    return figures.get(row.figure)


def score(results, area, table=None):
    """(worst margin, [(margin, row, corner, value)] for every judged row, names of the rows not judged).

    `results` holds each corner's figures, `area` the estimated area of the block in um2. A row that a
    corner's runs should have judged but whose figure is missing raises, so a broken bench fails the
    trial rather than scoring it.
    """
    table = rows() if table is None else table
    judgements, unjudged = [], []
    for row in table:
        if row.figure == AREA:
            judgements.append((margin(area, row.low, row.high), row.name, "", area))
            continue
        bench = row.figure.split(".")[0]
        ran = [corner for corner in row.corners if corner in results and
               (row.figure in results[corner] if bench in PARTIAL else _ran(results[corner], bench))]
        if not ran:
            unjudged.append(row.name)
            continue
        for corner in ran:
            value = judged(results[corner], row, corner)
            if value is None:
                raise ScoreError(f"{row.name}: no {row.figure} at {corner}")
            judgements.append((margin(value, row.low, row.high), row.name, corner, value))
    if not judgements:
        raise ScoreError("no row was judged")
    return min(judgement[0] for judgement in judgements), judgements, unjudged


def _ran(figures, bench):
    return any(key.startswith(bench + ".") for key in figures)
