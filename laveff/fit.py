from dataclasses import dataclass

import numpy as np

from laveff import kit, sweep


@dataclass
class Points:
    """Bias points of one device, geometry and temperature, in signed volts and amperes."""
    polarity: str
    width: float      # um
    length: float     # um
    temp: float
    vgs: np.ndarray
    vds: np.ndarray
    vbs: np.ndarray
    current: np.ndarray
    vth: np.ndarray
    ion: float

    def __post_init__(self):
        arrays = [np.asarray(getattr(self, name), dtype=float) for name in ("vgs", "vds", "vbs", "current", "vth")]
        if len({item.shape for item in arrays}) != 1 or arrays[0].ndim != 1 or arrays[0].size == 0:
            raise ValueError("fit points: biases, currents and vth must be 1-D arrays of one length")
        if not all(np.all(np.isfinite(item)) for item in arrays):
            raise ValueError("fit points: a bias, current or vth is not finite")
        if not self.ion > 0:
            raise ValueError("fit points: Ion must be positive")
        self.vgs, self.vds, self.vbs, self.current, self.vth = arrays

    @property
    def above(self):
        return np.abs(self.vgs) > np.abs(self.vth)

    def take(self, mask):
        return Points(self.polarity, self.width, self.length, self.temp, self.vgs[mask], self.vds[mask],
                      self.vbs[mask], self.current[mask], self.vth[mask], self.ion)


def geometry_index(data, geometry):
    sizes = [tuple(np.round(size, 6)) for size in data["sizes"]]
    wanted = tuple(np.round(np.asarray(geometry, dtype=float), 6))
    if wanted not in sizes:
        raise kit.KitError(f"geometry {wanted[0]:g}/{wanted[1]:g} is not in the sweep of {data['device']}")
    return sizes.index(wanted)


def points(data, geometry, grid_name="training"):
    """Every point of one grid for one geometry, flattened in the order vbs, vds, vgs."""
    index = geometry_index(data, geometry)
    vbs, vds, vgs = np.meshgrid(data[f"{grid_name}_vbs"], data[f"{grid_name}_vds"], data[f"{grid_name}_vgs"],
                                indexing="ij")
    ion = float(np.abs(sweep.point(data, "training", **sweep.bias_point("ion"))[index]))
    return Points(str(data["polarity"]), float(geometry[0]), float(geometry[1]), float(data["temp"]),
                  vgs.ravel(), vds.ravel(), vbs.ravel(), data[f"{grid_name}_id"][index].ravel(),
                  data[f"{grid_name}_vth"][index].ravel(), ion)


def subset(found, config=None):
    """The GA's curve subset: Id against Vgs on the chosen Vds, every Vbs; on each curve the
    first points above vth, then every vgs_step above them, and a few points under vth."""
    config = config or kit.load_config("fit.toml")
    table = {"subset": config["subset"]} if "subset" in config else config
    limit = int(kit.entry("fit.toml", table, "subset", "max_points"))
    near = int(kit.entry("fit.toml", table, "subset", "near_vth"))
    step = float(kit.entry("fit.toml", table, "subset", "vgs_step"))
    chosen_vds = kit.entry("fit.toml", table, "subset", "vds", kind=list)
    below = kit.entry("fit.toml", table, "subset", "below_vth", kind=list)

    keep = np.zeros(found.vgs.size, bool)
    magnitude = np.abs(found.vgs)
    for vds in chosen_vds:
        on_vds = np.isclose(np.abs(found.vds), vds, atol=1e-9, rtol=0)
        if not on_vds.any():
            raise kit.KitError(f"configuration config/fit.toml: subset Vds {vds:g} V is not on the grid")
        for vbs in np.unique(found.vbs[on_vds]):
            curve = np.flatnonzero(on_vds & np.isclose(found.vbs, vbs, atol=1e-9, rtol=0))
            curve = curve[np.argsort(magnitude[curve])]
            over = curve[found.above[curve]]
            keep[over[:near]] = True
            if over.size:
                start = magnitude[over[0]]
                spaced = np.round((magnitude[over] - start) / step, 6)
                keep[over[(spaced == np.round(spaced)) & (spaced > 0)]] = True
                for margin in below:
                    target = np.abs(found.vth[over[0]]) - margin
                    under = curve[~found.above[curve]]
                    if under.size:
                        keep[under[np.argmin(np.abs(magnitude[under] - target))]] = True
    count = int(keep.sum())
    if count > limit:
        raise kit.KitError(f"configuration config/fit.toml: the subset holds {count} points, "
                           f"more than max_points = {limit}")
    return found.take(keep)


def load_points(device, temp, geometry, build="build"):
    path = sweep.sweep_path(f"{build}/sweeps", device, temp)
    if not path.is_file():
        raise kit.KitError(f"sweep result {path} is missing: run 'laveff sweep' first")
    return sweep.load(path)
