from dataclasses import dataclass
from pathlib import Path

import numpy as np

from laveff import kit, spice, sweep
from laveff.bsim3 import card as card_writer
from laveff.bsim3 import model, params

JUNCTION_OFF = {"js": 0.0, "jsw": 0.0}
DIGITS = 12
KELVIN = 273.15


@dataclass
class Card:
    name: str
    polarity: str
    width: float      # um
    length: float     # um
    values: dict


def cards():
    config = kit.load_config("bsim3_check.toml")
    found = []
    for entry in config["card"]:
        values = params.defaults(entry["polarity"])
        if "base" in entry:
            values.update(config[entry["base"]])
        values.update(entry.get("set", {}))
        unknown = set(values) - set(params.PARAMETERS)
        if unknown:
            raise ValueError(f"check card {entry['name']}: unknown parameter {', '.join(sorted(unknown))}")
        found.append(Card(entry["name"], entry["polarity"], entry["w"], entry["l"], values))
    return found


def grid():
    table = kit.load_config("bsim3_check.toml")["grid"]
    return {bias: sweep.axis(table[bias]) for bias in ("vgs", "vds", "vbs")}


def check_deck(selected, polarity, temp):
    table = kit.load_config("bsim3_check.toml")["grid"]
    axes = grid()
    models, instances, probes = [], [], []
    for index, item in enumerate(selected):
        models.append(card_writer.model_card(f"card_{item.name}", polarity, item.values, JUNCTION_OFF))
        instances.append(f"vs{index} d d{index} 0")
        instances.append(f"m{index} d{index} g 0 b card_{item.name} w={item.width:g}u l={item.length:g}u "
                         f"ad=0 as=0 pd={item.width:g}u ps={item.width:g}u")
        probes += [f"@m{index}[id]", f"i(vs{index})"]
    values = {
        "polarity": polarity,
        "temp": f"{temp:g}",
        "gmin": f"{table['gmin']:g}",
        "numdgt": DIGITS,
        "cards": "\n".join(models),
        "instances": "\n".join(instances),
        "probes": " ".join(probes),
        "vbs": sweep.value_list(sweep.signed(axes["vbs"], polarity)),
        "vgs": sweep.dc_range(sweep.signed(axes["vgs"], polarity)),
        "vds": sweep.dc_range(sweep.signed(axes["vds"], polarity)),
    }
    rows = len(axes["vgs"]) * len(axes["vds"]) * len(axes["vbs"])
    text = spice.render(spice.template("bsim3_check.sp"), values)
    return spice.Deck(f"bsim3_check_{polarity}_{kit.temp_label(int(round(temp)))}", text, {"check.txt": rows},
                      options=deck_options(temp), strict=True)


def deck_options(temp):
    """The options a check deck sets, as ngspice lists them (temp in kelvin)."""
    gmin = kit.load_config("bsim3_check.toml")["grid"]["gmin"]
    return {"gmin": float(f"{gmin:g}"), "temp": float(f"{temp:g}") + KELVIN, "numdgt": DIGITS}


def worst_differences(reference, evaluated, split):
    """Worst relative difference where |reference| > split, worst absolute one elsewhere."""
    reference = np.asarray(reference, dtype=float)
    evaluated = np.asarray(evaluated, dtype=float)
    if reference.shape != evaluated.shape or reference.size == 0:
        raise ValueError("evaluator check: the two current sets differ in shape")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(evaluated))):
        raise ValueError("evaluator check: a current is not finite")
    above = np.abs(reference) > split
    difference = np.abs(evaluated - reference)
    relative = np.where(above, difference / np.where(above, np.abs(reference), 1.0), 0.0)
    absolute = np.where(above, 0.0, difference)
    return {
        "worst_rel": float(relative.max()),
        "worst_rel_at": int(relative.argmax()),
        "worst_abs": float(absolute.max()),
        "worst_abs_at": int(absolute.argmax()),
    }


def run(temp, workdir, selected=None):
    """ngspice and the evaluator on every check card at one temperature."""
    selected = selected if selected is not None else cards()
    split = kit.load_config("bsim3_check.toml")["grid"]["split_current"]
    results = {}
    for polarity in ("n", "p"):
        group = [item for item in selected if item.polarity == polarity]
        if not group:
            continue
        table = spice.run_deck(check_deck(group, polarity, temp), Path(workdir)).tables["check.txt"]
        vgs, vds, vbs = table.column("v(g)"), table.column("v(d)"), table.column("v(b)")
        for index, item in enumerate(group):
            # ngspice reports a pmos @m[id] in the nmos frame (positive when on), so it is
            # turned into the current into the drain, which the evaluator returns
            channel = table.column(f"@m{index}[id]") * (-1.0 if polarity == "p" else 1.0)
            evaluated = model.channel_current(item.values, polarity, item.width * 1e-6, item.length * 1e-6,
                                              vgs, vds, vbs, temp)
            found = worst_differences(channel, evaluated, split)
            found.update(vgs=vgs, vds=vds, vbs=vbs, channel=channel,
                         terminal=table.column(f"i(vs{index})"), evaluated=evaluated)
            results[item.name] = found
    return results
