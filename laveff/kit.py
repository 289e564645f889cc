import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "config"


class KitError(ValueError):
    pass


def load_config(name):
    path = CONFIG / name
    if not path.is_file():
        raise KitError(f"configuration {path} is missing")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as exc:
        raise KitError(f"configuration {path} is not valid TOML: {exc}") from None


def entry(config_name, config, *keys, kind=(int, float)):
    """One value of a configuration, with its file and key named when it is missing or of the wrong type."""
    value = config
    for depth, key in enumerate(keys):
        if not isinstance(value, dict) or key not in value:
            where = ".".join(str(k) for k in keys[: depth + 1])
            raise KitError(f"configuration config/{config_name}: key {where} is missing")
        value = value[key]
    kinds = kind if isinstance(kind, tuple) else (kind,)
    if isinstance(value, bool) or not isinstance(value, kinds):
        names = " or ".join(k.__name__ for k in kinds)
        raise KitError(f"configuration config/{config_name}: key {'.'.join(map(str, keys))} "
                       f"must be {names}, not {value!r}")
    return value


HELD_OUT_GAP = 10  # C, least distance of a training temperature from a held-out one


def check_temperature_grid(table, source="devices.toml"):
    """The [temperature] table: the requirements' training and held-out temperatures, and the
    training temperatures added for the cards, each at least HELD_OUT_GAP from every held-out one."""
    if not isinstance(table, dict):
        raise KitError(f"configuration config/{source}: [temperature] is missing")
    lists = {}
    for key in ("training", "held_out", "added"):
        value = table.get(key, [] if key == "added" else None)
        if not isinstance(value, list) or any(isinstance(item, bool) or not isinstance(item, int)
                                              for item in value):
            raise KitError(f"configuration config/{source}: temperature.{key} must be a list of whole C")
        lists[key] = value
    if not lists["training"] or not lists["held_out"]:
        raise KitError(f"configuration config/{source}: temperature.training and held_out must not be empty")
    every = lists["training"] + lists["added"] + lists["held_out"]
    if len(set(every)) != len(every):
        raise KitError(f"configuration config/{source}: a temperature stands twice in [temperature]")
    for temp in lists["training"] + lists["added"]:
        for held in lists["held_out"]:
            if abs(temp - held) < HELD_OUT_GAP:
                raise KitError(f"configuration config/{source}: training temperature {temp} C lies "
                               f"{abs(temp - held)} C from held-out {held} C, under {HELD_OUT_GAP} C")
    return lists


def devices():
    config = load_config("devices.toml")
    check_temperature_grid(config.get("temperature"))
    return config


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds the sky130A kit")
    return Path(root)


def kit_library(kit=None):
    config = devices()
    kit = kit or config["kit"]
    if kit != config["kit"]:
        raise KitError(f"unknown kit '{kit}': laveff is set up for {config['kit']} only")
    path = pdk_root() / kit / config["library"]
    if not path.is_file():
        raise KitError(f"kit library {path} is missing")
    return path


def device(name):
    known = devices()["devices"]
    if name not in known:
        raise KitError(f"unknown device '{name}': known are {', '.join(known)}")
    return known[name]


def geometries(selected=None):
    sizes = [tuple(size) for size in devices()["geometry"]["sizes"]]
    if selected is None:
        return sizes
    for size in selected:
        if tuple(size) not in sizes:
            text = ", ".join(f"{w:g}/{l:g}" for w, l in sizes)
            raise KitError(f"geometry {size[0]:g}/{size[1]:g} is not swept: the list is {text}")
    return [tuple(size) for size in selected]


def temperatures():
    """The corners: the requirements' training and held-out temperatures."""
    table = devices()["temperature"]
    return sorted(table["training"] + table["held_out"])


def training():
    """Temperatures that get a fitted card, in config order: the requirements' training ones, then the added ones."""
    table = devices()["temperature"]
    return table["training"] + table.get("added", [])


def sweep_temperatures():
    """Every temperature swept and played: the corners and the added training temperatures."""
    table = devices()["temperature"]
    return sorted(table["training"] + table.get("added", []) + table["held_out"])


def is_extrapolated(temp):
    return temp > devices()["temperature"]["model_max"]


def temp_label(temp):
    """Card and file label of a temperature: m40C, 000C, 025C, 150C."""
    return f"m{-temp:02d}C" if temp < 0 else f"{temp:03d}C"
