import math


def value_text(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"card value {value!r} is not a number")
    if not math.isfinite(value):
        raise ValueError(f"card value {value!r} is not finite")
    if float(value).is_integer() and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.12g}"


def model_card(name, polarity, params, extra=None, per_line=4):
    """A bare ngspice level-8 model line with every parameter written out."""
    if polarity not in ("n", "p"):
        raise ValueError(f"polarity must be 'n' or 'p', not {polarity!r}")
    items = [("level", 8), ("version", "3.3.0")]
    items += [(key, value_text(float(value))) for key, value in params.items()]
    items += [(key, value_text(float(value))) for key, value in (extra or {}).items()]
    words = [f"{key}={value}" for key, value in items]
    lines = [f".model {name} {polarity}mos"]
    for start in range(0, len(words), per_line):
        lines.append("+ " + " ".join(words[start:start + per_line]))
    return "\n".join(lines) + "\n"
