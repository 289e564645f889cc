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


def devices():
    return load_config("devices.toml")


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
    table = devices()["temperature"]
    return sorted(table["training"] + table["held_out"])


def is_extrapolated(temp):
    return temp > devices()["temperature"]["model_max"]


def temp_label(temp):
    """Card and file label of a temperature: m40C, 000C, 025C, 150C."""
    return f"m{-temp:02d}C" if temp < 0 else f"{temp:03d}C"
