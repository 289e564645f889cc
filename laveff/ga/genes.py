from dataclasses import dataclass

import numpy as np

from laveff import kit


class GeneError(ValueError):
    pass


@dataclass(frozen=True)
class Gene:
    name: str
    group: str
    unit: str
    low: float
    high: float
    resolution: float

    @property
    def steps(self):
        """Largest P, so that low + steps x resolution is the top of the range."""
        return int(round((self.high - self.low) / self.resolution))


def load(path="genes.toml", polarity="n"):
    config = kit.load_config(path) if isinstance(path, str) else path
    table = config.get(polarity)
    if not table:
        raise GeneError(f"gene table has no '{polarity}' section")
    genes = []
    for name, row in table.items():
        missing = [key for key in ("group", "unit", "min", "max", "resolution") if key not in row]
        if missing:
            raise GeneError(f"gene {name}: missing {', '.join(missing)}")
        gene = Gene(name, row["group"], row["unit"], float(row["min"]), float(row["max"]),
                    float(row["resolution"]))
        if not gene.resolution > 0 or not gene.high > gene.low:
            raise GeneError(f"gene {name}: needs min < max and a positive resolution")
        span = (gene.high - gene.low) / gene.resolution
        if abs(span - round(span)) > 1e-6 * max(1.0, span):
            raise GeneError(f"gene {name}: range is not a whole number of resolution steps")
        genes.append(gene)
    return genes


def fixed(path="genes.toml", polarity="n"):
    """Parameters held at a stated value during a fit."""
    config = kit.load_config(path) if isinstance(path, str) else path
    return dict(config.get(f"{polarity}_fixed", {}))


# ENCODING

def decode(genes, integers):
    integers = np.asarray(integers)
    if integers.shape[-1] != len(genes):
        raise GeneError(f"chromosome has {integers.shape[-1]} genes, table has {len(genes)}")
    low = np.array([gene.low for gene in genes])
    resolution = np.array([gene.resolution for gene in genes])
    steps = np.array([gene.steps for gene in genes])
    if np.any(integers < 0) or np.any(integers > steps):
        raise GeneError("gene integer outside its range")
    return low + integers * resolution


def encode(genes, values):
    values = np.asarray(values, dtype=float)
    if values.shape[-1] != len(genes):
        raise GeneError(f"value set has {values.shape[-1]} entries, table has {len(genes)}")
    low = np.array([gene.low for gene in genes])
    resolution = np.array([gene.resolution for gene in genes])
    steps = np.array([gene.steps for gene in genes])
    exact = (values - low) / resolution
    integers = np.round(exact).astype(np.int64)
    off_grid = np.abs(exact - integers) > 1e-6
    if np.any(off_grid):
        index = np.argwhere(off_grid)[0][-1]
        raise GeneError(f"gene {genes[index].name}: value is off its resolution grid")
    if np.any(integers < 0) or np.any(integers > steps):
        index = np.argwhere((integers < 0) | (integers > steps))[0][-1]
        raise GeneError(f"gene {genes[index].name}: value outside {genes[index].low:g} .. {genes[index].high:g}")
    return integers


def steps(genes):
    return np.array([gene.steps for gene in genes], dtype=np.int64)
