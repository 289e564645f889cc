from dataclasses import dataclass, field

import lmfit
import numpy as np
from scipy.optimize import least_squares

from laveff import kit
from laveff.bsim3 import params

ABOVE_SHARE = 0.05  # of the kit current, above vth
BELOW_SHARE = 0.01  # of Ion, below vth
PENALTY = 1e3       # ratio given to a point whose card current is not finite


class FitError(ValueError):
    pass


@dataclass(frozen=True)
class Worst:
    value: float
    index: int
    bias: tuple  # (vgs, vds, vbs)


@dataclass(frozen=True)
class Figures:
    ratio: Worst         # |I_card - I_kit| / allowance
    above: Worst | None  # % of the kit current, None without points above vth
    below: Worst | None  # % of Ion, None without points below vth


@dataclass
class Fit:
    values: np.ndarray
    before: Figures
    after: Figures
    evaluations: int
    at_bound: list
    power: int            # power step whose result was kept
    stages: list = field(default_factory=list)  # (power, evaluations, "cap" or lmfit message)


# SCORING

class Scoring:
    """Kit currents at a set of biases, each with its own allowance."""

    def __init__(self, vgs, vds, vbs, current, vth, ion):
        arrays = [np.asarray(item, dtype=float) for item in (vgs, vds, vbs, current, vth)]
        shape = arrays[0].shape
        if len(shape) != 1 or any(item.shape != shape for item in arrays):
            raise FitError("biases, kit currents and vth must be 1-D and of one length")
        if shape[0] == 0:
            raise FitError("no points to score")
        for name, item in zip(("vgs", "vds", "vbs", "kit current", "vth"), arrays):
            if not np.all(np.isfinite(item)):
                raise FitError(f"{name} is not finite at every point")
        ion = float(ion)
        if not (np.isfinite(ion) and ion > 0):
            raise FitError(f"Ion must be positive and finite, not {ion!r}")
        self.vgs, self.vds, self.vbs, self.current, self.vth = arrays
        self.ion = ion
        self.above = np.abs(self.vgs) > np.abs(self.vth)
        self.allowance = np.where(self.above, ABOVE_SHARE * np.abs(self.current), BELOW_SHARE * ion)
        if np.any(self.allowance <= 0):
            index = int(np.argmax(self.allowance <= 0))
            raise FitError(f"kit current is zero above vth at {self.bias(index)}")

    @classmethod
    def of(cls, curves, vth):
        return cls(curves.vgs, curves.vds, curves.vbs, curves.current, vth, curves.ion)

    def bias(self, index):
        return (float(self.vgs[index]), float(self.vds[index]), float(self.vbs[index]))

    def _checked(self, simulated):
        simulated = np.asarray(simulated, dtype=float)
        if simulated.shape != self.current.shape:
            raise FitError(f"card currents have shape {simulated.shape}, points {self.current.shape}")
        return simulated

    def ratio(self, simulated):
        """Signed error in units of each point's allowance."""
        return (self._checked(simulated) - self.current) / self.allowance

    def _worst(self, error, mask):
        if not mask.any():
            return None
        index = int(np.argmax(np.where(mask, error, -np.inf)))
        return Worst(float(error[index]), index, self.bias(index))

    def figures(self, simulated):
        simulated = self._checked(simulated)
        if not np.all(np.isfinite(simulated)):
            raise FitError("card current is not finite at every point")
        error = np.abs(simulated - self.current)
        everywhere = np.ones(error.shape, bool)
        return Figures(
            self._worst(error / self.allowance, everywhere),
            self._worst(100.0 * error / np.where(self.above, np.abs(self.current), 1.0), self.above),
            self._worst(100.0 * error / self.ion, ~self.above),
        )

    def errors(self, simulated):
        """Every point's error as figures() takes its worst: (% of the kit current at the
        points above vth, % of Ion at the points below), each in point order."""
        simulated = self._checked(simulated)
        if not np.all(np.isfinite(simulated)):
            raise FitError("card current is not finite at every point")
        error = np.abs(simulated - self.current)
        above = 100.0 * error[self.above] / np.abs(self.current[self.above])
        below = 100.0 * error[~self.above] / self.ion
        return above, below


# START AND BOUNDS

def inside(genes, values):
    """Values moved at least one resolution inside their gene ranges.

    lmfit bounds a parameter through a sine whose slope is zero at either bound,
    so a start on a bound never moves (design review D1)."""
    values = np.array(values, dtype=float)
    if values.shape != (len(genes),):
        raise FitError(f"start has {values.size} values, gene table has {len(genes)}")
    if not np.all(np.isfinite(values)):
        raise FitError("start is not finite")
    for index, gene in enumerate(genes):
        if gene.steps < 2:
            raise FitError(f"gene {gene.name}: range is too narrow to start inside it")
        values[index] = min(max(values[index], gene.low + gene.resolution), gene.high - gene.resolution)
    return values


def at_bound(genes, values):
    """Names of the genes within half a resolution of either end of their range."""
    return [gene.name for gene, value in zip(genes, values)
            if value - gene.low <= 0.5 * gene.resolution or gene.high - value <= 0.5 * gene.resolution]


# SETTINGS

def settings(name="ga.toml"):
    config = kit.load_config(name) if isinstance(name, str) else name
    source = name if isinstance(name, str) else "ga.toml"
    powers = kit.entry(source, config, "polish", "powers", kind=list)
    if not powers or any(isinstance(p, bool) or not isinstance(p, int) or p < 2 or p % 2 for p in powers):
        raise kit.KitError(f"configuration config/{source}: polish.powers must be even integers of 2 or more")
    max_nfev = kit.entry(source, config, "polish", "max_nfev", kind=int)
    if max_nfev < 1:
        raise kit.KitError(f"configuration config/{source}: polish.max_nfev must be a positive count")
    start = kit.entry(source, config, "peer", "start", kind=str)
    if start != "defaults":
        raise kit.KitError(f"configuration config/{source}: peer.start must be 'defaults', not {start!r}")
    return {"powers": list(powers), "max_nfev": max_nfev, "start": start}


# LEVENBERG-MARQUARDT

def levenberg(ratio, genes, start, powers, max_nfev):
    """Bounded leastsq on ratio(values), the signed error per point in allowances.

    Each power p fits sign(r) |r|^(p/2), so the sum of squares is sum |r|^p, and
    each step starts from the one before. The step with the lowest worst |r| is
    kept. Returns (values, power, evaluations, stages)."""
    if isinstance(max_nfev, bool) or not isinstance(max_nfev, int) or max_nfev < 1:
        raise FitError("evaluation cap must be a positive count")
    if not powers:
        raise FitError("no power steps to fit")
    names = [gene.name for gene in genes]
    low = np.array([gene.low for gene in genes])
    resolution = np.array([gene.resolution for gene in genes])
    current = np.asarray(start, dtype=float)
    evaluations = 0
    stages, kept = [], None

    for power in powers:
        current = inside(genes, current)
        # Fit each gene as its step count P, because lmfit takes bounds closer than
        # 1e-13 as equal and refuses them (ub spans 5e-18).
        parameters = lmfit.Parameters()
        for name, gene, value in zip(names, genes, current):
            parameters.add(name, value=(value - gene.low) / gene.resolution, min=0.0, max=gene.steps)

        # An aborted leastsq returns its last trial point, so the best point seen is kept here.
        best = {"cost": np.inf, "values": current.copy(), "worst": np.inf, "count": 0}

        def residual(trial):
            values = low + resolution * np.array([trial[name].value for name in names])
            r = np.asarray(ratio(values), dtype=float)
            best["count"] += 1
            r = np.where(np.isfinite(r), r, PENALTY)
            scaled = np.sign(r) * np.abs(r) ** (power / 2)
            cost = float(np.sum(scaled * scaled))
            if cost < best["cost"]:
                best.update(cost=cost, values=values, worst=float(np.max(np.abs(r))))
            return scaled

        result = lmfit.minimize(residual, parameters, method="leastsq", max_nfev=max_nfev)
        evaluations += best["count"]
        # lmfit overwrites its own abort message with "Tolerance seems to be too small"
        stages.append((power, best["count"], "cap" if result.aborted else result.message))
        current = best["values"]
        if kept is None or best["worst"] < kept[2]:
            kept = (current.copy(), power, best["worst"])

    return kept[0], kept[1], evaluations, stages


# TRUST REGION

class _Spent(Exception):
    pass


def trust_region(ratio, genes, start, powers, max_calls):
    """Bounded trust-region least squares (scipy trf) on ratio(values), after the polish.

    Genes are mapped onto [0, 1]. Every call of ratio counts against max_calls per
    power step, the finite-difference Jacobian's calls too, since scipy's nfev leaves
    those out. The step, or the start, with the lowest worst |r| is kept (review T2, T6).
    Returns (values, power, calls, stages); power 0 means the start was kept."""
    if isinstance(max_calls, bool) or not isinstance(max_calls, int) or max_calls < len(genes) + 2:
        raise FitError("trust-region call cap must be a count above the gene count plus one")
    if not powers:
        raise FitError("no power steps to fit")
    low = np.array([gene.low for gene in genes])
    span = np.array([gene.high - gene.low for gene in genes])
    current = np.clip((np.asarray(start, dtype=float) - low) / span, 0.0, 1.0)
    first = np.asarray(ratio(low + current * span), dtype=float)
    kept = (low + current * span, 0, float(np.max(np.abs(np.where(np.isfinite(first), first, PENALTY)))))
    calls, stages = 1, []

    for power in powers:
        best = {"worst": np.inf, "cost": np.inf, "x": current.copy(), "count": 0}

        def residual(x):
            if best["count"] >= max_calls:
                raise _Spent
            best["count"] += 1
            r = np.asarray(ratio(low + x * span), dtype=float)
            r = np.where(np.isfinite(r), r, PENALTY)
            scaled = np.sign(r) * np.abs(r) ** (power / 2)
            cost = float(np.sum(scaled * scaled))
            if cost < best["cost"]:
                best.update(cost=cost, x=np.array(x), worst=float(np.max(np.abs(r))))
            return scaled

        try:
            result = least_squares(residual, current, bounds=(0.0, 1.0), method="trf", x_scale="jac")
            message = result.message
        except _Spent:
            message = "cap"
        calls += best["count"]
        stages.append((power, best["count"], message))
        current = best["x"]
        if best["worst"] < kept[2]:
            kept = (low + current * span, power, best["worst"])

    return kept[0], kept[1], calls, stages


def refine(curves, genes, start, vth, config="ga.toml", cap="release"):
    """Trust-region stage from the polished values on every point of curves."""
    source = config if isinstance(config, str) else "ga.toml"
    table = kit.load_config(config) if isinstance(config, str) else config
    powers = kit.entry(source, table, "refine", "powers", kind=list)
    max_calls = kit.entry(source, table, "refine", cap, kind=int)
    scoring = Scoring.of(curves, vth)

    def ratio(values):
        return scoring.ratio(curves.simulate(values)[0])

    start = np.asarray(start, dtype=float)
    before = scoring.figures(curves.simulate(start)[0])
    values, power, calls, stages = trust_region(ratio, genes, start, powers, max_calls)
    after = scoring.figures(curves.simulate(values)[0])
    return Fit(values, before, after, calls, at_bound(genes, values), power, stages)


def _run(curves, genes, start, vth, config):
    if list(curves.gene_names) != [gene.name for gene in genes]:
        raise FitError("gene table and curves name different genes")
    scoring = Scoring.of(curves, vth)

    def ratio(values):
        return scoring.ratio(curves.simulate(values)[0])

    before = scoring.figures(curves.simulate(start)[0])
    values, power, evaluations, stages = levenberg(ratio, genes, start, config["powers"],
                                                   config["max_nfev"])
    after = scoring.figures(curves.simulate(values)[0])
    return Fit(values, before, after, evaluations, at_bound(genes, values), power, stages)


def polish(curves, genes, start, vth, config="ga.toml"):
    """L-M polish of the GA's best values on every point of curves."""
    start = np.asarray(start, dtype=float)
    if start.shape != (len(genes),):
        raise FitError(f"start has {start.size} values, gene table has {len(genes)}")
    outside = [gene.name for gene, value in zip(genes, start)
               if not gene.low - 0.5 * gene.resolution <= value <= gene.high + 0.5 * gene.resolution]
    if outside:
        raise FitError(f"start is outside the gene range of {', '.join(outside)}")
    return _run(curves, genes, start, vth, settings(config))


def defaults(curves, genes):
    """Peer start: each gene at its BSIM3 default for the polarity, one resolution inside its range."""
    table = params.defaults(curves.polarity)
    return inside(genes, [table[gene.name] for gene in genes])


def peer(curves, genes, vth, config="ga.toml"):
    """L-M alone from defaults(curves, genes), with the polish's residual and caps."""
    return _run(curves, genes, defaults(curves, genes), vth, settings(config))
