import math

# ngspice's BSIM3 warns that it ignores these once k1 or k2 is on the card, and
# the evaluator reads none of them, so the card leaves them out.
IGNORED_WITH_K1_K2 = ("nsub", "xt", "vbx", "gamma1", "gamma2")


def value_text(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"card value {value!r} is not a number")
    if not math.isfinite(value):
        raise ValueError(f"card value {value!r} is not finite")
    if float(value).is_integer() and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.12g}"


def model_card(name, polarity, params, extra=None, per_line=4):
    """A bare ngspice level-8 model line with every parameter that ngspice reads."""
    if polarity not in ("n", "p"):
        raise ValueError(f"polarity must be 'n' or 'p', not {polarity!r}")
    given = {key: value_text(float(value)) for key, value in {**params, **(extra or {})}.items()}
    if "k1" in given or "k2" in given:
        given = {key: text for key, text in given.items() if key not in IGNORED_WITH_K1_K2}
    items = [("level", 8), ("version", "3.3.0")] + list(given.items())
    words = [f"{key}={value}" for key, value in items]
    lines = [f".model {name} {polarity}mos"]
    for start in range(0, len(words), per_line):
        lines.append("+ " + " ".join(words[start:start + per_line]))
    return "\n".join(lines) + "\n"
