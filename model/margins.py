"""AGOLA margin model: bit-cell margins against supply and assist code, and Vmin for each code."""
import json
import math
from dataclasses import asdict, dataclass, field

import numpy as np

V0 = 0.76
VMAX = 0.95       # V, top of the Vmin search
VMIN_FLOOR = 0.45  # V, the grid's lowest supply; a Vmin found here means at or below it
SEARCH_STEP = 1e-3
CODES = range(4)
KINDS = ("wm", "rsnm", "hsnm")

# the specification's limits on each margin at mean - 3 sigma, in volts (the write margin's is
# the project's own cell_wm row)
LIMITS = {"wm": 0.0, "rsnm": 0.060, "hsnm": 0.060}


class ModelError(ValueError):
    pass


class NotMeasured(ModelError):
    """A figure that would need the model beyond the supplies it was run at."""


# the margin that each assist serves
ASSIST_KINDS = {"nbl": "wm", "boost": "rsnm"}


# Each margin is a quadratic in the supply about V0 plus a linear term in its assist level,
# n the negative bitline (at most 0) and b the array supply above VDD:
#   WM = w0 + w1 dV + w2 dV^2 + wn (-n) + wb b,  RSNM = r0 + r1 dV + r2 dV^2 + rb b,
#   HSNM = h0 + h1 dV + h2 dV^2 + hn (-n)
def _terms(kind, vdd, level):
    dv = vdd - V0
    if kind == "wm":
        nbl, boost = level
        return [1.0, dv, dv * dv, -nbl, boost]
    if kind == "rsnm":
        return [1.0, dv, dv * dv, level]
    if kind == "hsnm":
        return [1.0, dv, dv * dv, -level]
    raise ModelError(f"unknown margin {kind!r}")


def fit(kind, points):
    """Least-squares coefficients from (vdd, level, margin) points; returns (coefficients,
    largest residual). Too few points, or points that don't fix every term, raise."""
    rows, values = [], []
    for vdd, level, margin in points:
        numbers = [vdd, margin, *np.atleast_1d(level)]
        if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in numbers):
            raise ModelError(f"{kind}: a point is not a finite number")
        rows.append(_terms(kind, vdd, level))
        values.append(margin)
    matrix = np.array(rows)
    if len(rows) < matrix.shape[1] + 2 or np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise ModelError(f"{kind}: {len(rows)} points do not fix {matrix.shape[1]} terms")
    coefficients, *_ = np.linalg.lstsq(matrix, np.array(values), rcond=None)
    residual = float(np.max(np.abs(matrix @ coefficients - values)))
    return [float(c) for c in coefficients], residual


@dataclass
class CornerModel:
    """Everything the model knows of one corner; all values in volts."""
    corner: str
    temp: float
    coefficients: dict                 # kind -> fitted coefficients
    residuals: dict                    # kind -> largest fit residual
    sigma_supplies: tuple              # the two supplies of the sensitivities
    sigmas: dict                       # kind -> sigma at each of sigma_supplies
    assist_supplies: list              # supplies of the assist runs
    nbl_levels: list                   # for each NBL code, the level at each assist supply
    boost_levels: list                 # for each boost code, VDDA - VDD at each assist supply
    extra: dict = field(default_factory=dict)

    def check(self):
        for kind in KINDS:
            if kind not in self.coefficients or kind not in self.sigmas:
                raise ModelError(f"{self.corner}: no {kind} fit")
            if len(self.sigmas[kind]) != 2 or min(self.sigmas[kind]) <= 0:
                raise ModelError(f"{self.corner}: {kind} sigmas {self.sigmas[kind]}")
        supplies = list(self.assist_supplies)
        if len(supplies) < 2 or supplies != sorted(set(supplies)):
            raise ModelError(f"{self.corner}: assist supplies {supplies} not rising")
        for name, table in (("nbl", self.nbl_levels), ("boost", self.boost_levels)):
            if len(table) != 4 or any(len(row) != len(supplies) for row in table):
                raise ModelError(f"{self.corner}: {name} levels need four codes at every assist supply")
        return self

    def _level(self, table, code, vdd):
        supplies = self.assist_supplies
        # Below the assist runs a level is not known: code 0 is taken as no assist, any other
        # code raises rather than scale its lowest level down.
        if vdd < supplies[0] - 1e-12:
            if code == 0:
                return 0.0
            raise NotMeasured(f"{self.corner}: code {code} below the lowest assist run ({supplies[0]:g} V)")
        if vdd > supplies[-1]:
            return table[code][-1] * vdd / supplies[-1]
        return float(np.interp(vdd, supplies, table[code]))

    def nbl_level(self, code, vdd):
        return self._level(self.nbl_levels, code, vdd)

    def boost_level(self, code, vdd):
        return self._level(self.boost_levels, code, vdd)

    def mean(self, kind, vdd, nbl_code, bst_code):
        if kind == "wm":
            level = (self.nbl_level(nbl_code, vdd), self.boost_level(bst_code, vdd))
        elif kind == "rsnm":
            level = self.boost_level(bst_code, vdd)
        else:
            level = self.nbl_level(nbl_code, vdd)
        return float(np.dot(self.coefficients[kind], _terms(kind, vdd, level)))

    def sigma(self, kind, vdd):
        """Straight through the two sensitivity points; carried on below the lower one, where
        sigma grows as the supply falls, and held above the upper one."""
        pairs = sorted(zip(self.sigma_supplies, self.sigmas[kind]))
        (low, at_low), (high, at_high) = pairs
        if vdd >= high:
            return at_high
        value = at_low + (at_high - at_low) * (vdd - low) / (high - low)
        return max(value, min(at_low, at_high))

    def margin(self, kind, vdd, nbl_code, bst_code):
        """Mean - 3 sigma."""
        return self.mean(kind, vdd, nbl_code, bst_code) - 3 * self.sigma(kind, vdd)

    def worst(self, vdd, nbl_code, bst_code):
        """The smallest margin at mean - 3 sigma, and its kind."""
        return min((self.margin(kind, vdd, nbl_code, bst_code), kind) for kind in KINDS)

    def slack(self, vdd, nbl_code, bst_code):
        """The smallest distance of a margin at mean - 3 sigma above its limit, and its kind."""
        return min((self.margin(kind, vdd, nbl_code, bst_code) - LIMITS[kind], kind) for kind in KINDS)

    def _holds_down_to(self, holds):
        """Lowest supply from which holds(vdd) stays true up to VMAX, in SEARCH_STEP steps;
        None where it is false at VMAX."""
        if not holds(VMAX):
            return None
        vdd = VMAX
        while vdd - SEARCH_STEP >= VMIN_FLOOR - 1e-12:
            if not holds(vdd - SEARCH_STEP):
                break
            vdd -= SEARCH_STEP
        return round(vdd, 6)

    def vmin(self, nbl_code, bst_code):
        """Lowest supply from which every margin stays at or above its limit up to VMAX; None
        where one is below it at VMAX. A result at VMIN_FLOOR means at or below it. A Vmin
        below the lowest assist run of a code with assist raises NotMeasured."""
        return self._holds_down_to(lambda vdd: self.slack(vdd, nbl_code, bst_code)[0] >= 0)

    def onset(self, assist):
        """Supply below which an assist ("nbl" or "boost") is needed: the lowest one from which
        its margin (write margin, read SNM) stays at or above its limit without assist."""
        kind = ASSIST_KINDS[assist]
        found = self._holds_down_to(lambda vdd: self.margin(kind, vdd, 0, 0) >= LIMITS[kind])
        if found is None:
            raise NotMeasured(f"{self.corner}: {kind} below its limit without assist up to {VMAX:g} V")
        if found <= VMIN_FLOOR + 1e-9:
            raise NotMeasured(f"{self.corner}: {kind} holds without assist down to the cell grid's floor")
        return found

    def to_json(self):
        return json.dumps(asdict(self), indent=1)


def from_json(text):
    try:
        data = json.loads(text)
        model = CornerModel(**data)
    except (TypeError, ValueError) as failure:
        raise ModelError(f"model file: {failure}") from None
    model.sigma_supplies = tuple(model.sigma_supplies)
    return model.check()


def vmin_gain(model, nbl_code, bst_code):
    """Vmin without assist minus Vmin with the given codes, in volts. Where both lie at the
    cell grid's floor, or the coded one below its assist runs, the gain is not measured."""
    none, coded = model.vmin(0, 0), model.vmin(nbl_code, bst_code)
    if none is None or coded is None:
        raise ModelError(f"{model.corner}: no Vmin below {VMAX} V for codes 0/0 or {nbl_code}/{bst_code}")
    if max(none, coded) <= VMIN_FLOOR + 1e-9:
        raise NotMeasured(f"{model.corner}: Vmin at the cell grid's floor ({VMIN_FLOOR:g} V) with and without assist")
    return none - coded
