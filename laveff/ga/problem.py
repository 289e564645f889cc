import numpy as np

from laveff.bsim3 import kernel, model, params

WEIGHTS = ("constant", "linear", "power")


def weights(target, kind):
    """Thesis eq. 3.8 and its two plainer peers, on currents in units of Ion.

    K = 1 + the largest target, so every weight is at least 1."""
    magnitude = np.abs(target)
    k = 1.0 + magnitude.max()
    if kind == "constant":
        return np.ones_like(magnitude)
    if kind == "linear":
        return k - magnitude
    if kind == "power":
        return np.exp(k - magnitude)
    raise ValueError(f"weight function must be one of {', '.join(WEIGHTS)}, not {kind!r}")


class Curves:
    """Target currents at biases, and the evaluator that scores a population against them."""

    def __init__(self, polarity, w, l, temp, vgs, vds, vbs, current, ion, fixed, gene_names,
                 weight="power", norm_mask=None):
        self.polarity = polarity
        self.w, self.l, self.temp = float(w), float(l), float(temp)
        self.vgs, self.vds, self.vbs = (np.asarray(item, dtype=float) for item in (vgs, vds, vbs))
        self.current = np.asarray(current, dtype=float)
        if not (self.vgs.shape == self.vds.shape == self.vbs.shape == self.current.shape):
            raise ValueError("biases and target currents must have one shape")
        if not np.all(np.isfinite(self.current)):
            raise ValueError("target currents must be finite")
        if not ion > 0:
            raise ValueError("Ion must be positive")
        self.ion = float(ion)
        self.target = self.current / self.ion
        self.weight = weights(self.target, weight)
        self.norm_mask = np.ones(self.current.shape, bool) if norm_mask is None else np.asarray(norm_mask, bool)
        if np.any(self.current[self.norm_mask] == 0):
            raise ValueError("error norm points must have a non-zero target current")
        self.gene_names = list(gene_names)
        base = params.defaults(polarity)
        base.update(fixed)
        unknown = [name for name in list(fixed) + self.gene_names if name not in base]
        if unknown:
            raise ValueError(f"unknown parameter(s): {', '.join(unknown)}")
        self.base = base

        # kernel table of the card, its gene columns filled per call; a card that the
        # kernel cannot read keeps to the NumPy path, so that its error comes at the same call
        found = kernel.table_of(base)
        self.kernel_row = found[0] if found and found[1] is None else None
        self.gene_columns = [kernel.COLUMNS.index(name) for name in self.gene_names]

    @property
    def points(self):
        return int(self.norm_mask.sum())

    def parameters(self, values):
        values = np.atleast_2d(values)
        card = dict(self.base)
        for index, name in enumerate(self.gene_names):
            card[name] = values[:, index]
        return card

    def simulate(self, values):
        try:
            chromosomes = np.atleast_2d(np.asarray(values, dtype=float))
        except (TypeError, ValueError):
            chromosomes = None
        if (self.kernel_row is None or chromosomes is None or chromosomes.ndim != 2
                or chromosomes.shape[1] != len(self.gene_columns)):
            return self.reference(values)
        table = np.repeat(self.kernel_row, chromosomes.shape[0], axis=0)
        table[:, self.gene_columns] = chromosomes
        return kernel.table_current(table, chromosomes.shape[0], self.polarity, self.w, self.l,
                                    self.vgs, self.vds, self.vbs, self.temp)

    def reference(self, values):
        prep = model.prepare(self.parameters(values), self.polarity, self.w, self.l, self.temp)
        return model.evaluate(prep, self.vgs, self.vds, self.vbs)["Id"]

    def __call__(self, values):
        simulated = self.simulate(values) / self.ion
        fitness = np.sum(self.weight * np.abs(self.target - simulated), axis=-1)
        relative = np.abs((self.current - simulated * self.ion) / np.where(self.norm_mask, self.current, 1.0))
        norm = np.sum(np.where(self.norm_mask, relative, 0.0), axis=-1)
        bad = ~np.isfinite(fitness) | ~np.isfinite(norm)
        return np.where(bad, np.inf, fitness), np.where(bad, np.inf, norm)
