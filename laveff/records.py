import json
import math
from pathlib import Path

from laveff import kit
from laveff.bsim3 import params
from laveff.ga import genes as gene_table

TEMPCO = ("kt1", "kt1l", "kt2", "ute", "ua1", "ub1", "uc1", "at", "prt")
REQUIRED_VALUES = ("tox", "nch", "xj", "tnom")
RECORD_KEYS = ("device", "temp", "geometry", "values")


class RecordError(ValueError):
    pass


def _finite(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def check_record(record, where="record"):
    """(device, (W, L), temp, values) of one fit record; a garbled record fails, naming where."""
    if not isinstance(record, dict):
        raise RecordError(f"{where} is not a JSON object")
    missing = [key for key in RECORD_KEYS if key not in record]
    if missing:
        raise RecordError(f"{where} has no {', '.join(missing)}")
    device, temp, geometry, values = (record[key] for key in RECORD_KEYS)
    if device not in kit.devices()["devices"]:
        raise RecordError(f"{where}: unknown device {device!r}")
    if isinstance(temp, bool) or not isinstance(temp, int) or temp not in kit.training():
        raise RecordError(f"{where}: {temp!r} is not a training temperature")
    if not isinstance(geometry, list) or len(geometry) != 2 or not all(
            isinstance(size, (int, float)) and not isinstance(size, bool) for size in geometry):
        raise RecordError(f"{where}: geometry {geometry!r} is not [W, L]")
    try:
        size = kit.geometries([tuple(float(size) for size in geometry)])[0]
    except kit.KitError as exc:
        raise RecordError(f"{where}: {exc}") from None
    if not isinstance(values, dict):
        raise RecordError(f"{where}: values is not an object")
    unknown = sorted(set(values) - set(params.PARAMETERS))
    if unknown:
        raise RecordError(f"{where}: unknown parameter {', '.join(unknown)}")
    absent = [name for name in REQUIRED_VALUES if name not in values]
    if absent:
        raise RecordError(f"{where}: values have no {', '.join(absent)}")
    fitted = sorted(set(values) & set(TEMPCO))
    if fitted:
        raise RecordError(f"{where}: values set {', '.join(fitted)}, which only the temperature fit may set")
    for name, value in values.items():
        if not _finite(value):
            raise RecordError(f"{where}: {name} = {value!r} is not a finite number")
    check_genes(device, values, where)
    if values["tnom"] != temp:
        raise RecordError(f"{where}: tnom {values['tnom']:g} differs from the fit temperature {temp}")
    return device, size, temp, dict(values)


def check_genes(device, values, where, complete=False):
    """Every fitted gene of the record inside its range of config/genes.toml; with complete,
    every gene of the table must be there."""
    for gene in gene_table.load(polarity=kit.device(device)["polarity"]):
        if gene.name not in values:
            if complete:
                raise RecordError(f"{where}: values have no {gene.name}")
            continue
        value = values[gene.name]
        if not _finite(value):
            raise RecordError(f"{where}: {gene.name} = {value!r} is not a finite number")
        if not gene.low <= value <= gene.high:
            raise RecordError(f"{where}: {gene.name} = {value:g} lies outside its range {gene.low:g} .. "
                              f"{gene.high:g} in config/genes.toml")


def read_record(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as exc:
        raise RecordError(f"fit record {path} cannot be read: {exc}") from None


def load_records(folder):
    """Every fit record of folder, each with its path under _source."""
    folder = Path(folder)
    paths = sorted(folder.glob("*.json"))
    if not paths:
        raise RecordError(f"no fit records in {folder}: run the fits first")
    records = []
    for path in paths:
        records.append(read_record(path))
        if not isinstance(records[-1], dict):
            raise RecordError(f"fit record {path} is not a JSON object")
        records[-1]["_source"] = str(path)
    return records
