# ------------------------------------------------------------------------------------------------
# naming.py
# Cell names that carry a primitive's parameters
# ------------------------------------------------------------------------------------------------
import dataclasses
import re

from .kits import SizeError

TOKEN = re.compile(r"^([a-z]+)(m?\d+(?:p\d+)?)$")


def value_token(value) -> str:
    """1.5 -> '1p5', -2 -> 'm2', 20.0 -> '20', 1000.005 -> '1000p005': the shortest text that
    reads back to the same number."""
    text = repr(value)
    if text.endswith(".0"):
        text = text[:-2]
    return text.replace("-", "m").replace(".", "p")


def field_token(field: str) -> str:
    """rf_l -> 'rfl': the field's letters, so that a token splits on '_' alone."""
    return field.replace("_", "")


def on_kit(base: str, params, kit=None):
    """`params` with the kit's own defaults for the primitive `base` (without a kit, unchanged)."""
    return dataclasses.replace(params, **(kit.defaults.get(base, {}) if kit else {}))


def switch_token(field: str, value: bool) -> str:
    """cascodes off -> 'nocascodes', rep_diode on -> 'repdiode'."""
    return ("" if value else "no") + field_token(field)


def name(base: str, params, default, words: list[str] = ()) -> str:
    """`base`, then each word, then a token for each numeric or boolean field that differs from
    `default`, then 'noring' where the ring is off."""
    parts = [base, *words]
    for f in dataclasses.fields(params):
        value, was = getattr(params, f.name), getattr(default, f.name)
        if f.name == "ring" or isinstance(value, str) or value == was:
            continue
        if isinstance(value, bool):
            parts.append(switch_token(f.name, value))
            continue
        parts.append(field_token(f.name) + value_token(value))
    if hasattr(params, "ring") and not params.ring:
        parts.append("noring")
    name = "_".join(parts)

    # a value with an exponent (1e-05) names no size: refuse it rather than write a second name
    try:
        back = parse_tokens([t for t in parts[1 + len(words):] if t], default)
    except ValueError:
        back = None
    if back != params:
        odd = [f.name for f in dataclasses.fields(params) if back is None or getattr(back, f.name) != getattr(params, f.name)]
        raise SizeError(f"{base} {', '.join(odd)}: the cell name {name} does not read back to the same parameters")
    return name


def parse_tokens(tokens: list[str], params):
    """Apply numeric tokens and the tokens of boolean fields ('noring', 'repdiode') to `params`;
    returns the new params."""
    fields = {field_token(f.name): f for f in dataclasses.fields(params)}
    switches = {switch_token(f.name, on): (f.name, on) for f in dataclasses.fields(params)
                if isinstance(getattr(params, f.name), bool) for on in (True, False)}
    changes = {}
    for token in tokens:
        if token in switches:
            key, on = switches[token]
            changes[key] = on
            continue
        match = TOKEN.match(token)
        if not match or match.group(1) not in fields:
            raise ValueError(f"'{token}' names no parameter")
        f = fields[match.group(1)]
        if isinstance(getattr(params, f.name), bool):
            raise ValueError(f"'{token}': {f.name} is on or off, named '{switch_token(f.name, True)}' or '{switch_token(f.name, False)}'")
        text = match.group(2).replace("m", "-").replace("p", ".")
        value = float(text)
        if f.type in (int, "int"):
            if value != int(value):
                raise ValueError(f"'{token}': {f.name} is a whole number")
            value = int(value)
        changes[f.name] = value
    return dataclasses.replace(params, **changes)


def parse(name: str, base: str, default, cell_name, words: tuple = ()):
    """The parameters that `cell_name` names `name`, from `default` and the name's tokens;
    anything else is a ValueError."""
    if name != base and not name.startswith(base + "_"):
        raise ValueError(f"{name} is no {base} cell")
    tokens = [t for t in name[len(base):].split("_") if t and t not in words]
    p = parse_tokens(tokens, default)
    if cell_name(p) != name:
        raise ValueError(f"{name} is not the name of a size: those parameters are named {cell_name(p)}")
    return p


def set_param(params, text: str):
    """Apply one `name=value` of the command line; the value takes the field's type."""
    key, eq, raw = text.partition("=")
    fields = {f.name: f for f in dataclasses.fields(params)}
    if not eq or key not in fields:
        known = ", ".join(fields)
        raise ValueError(f"--param {text!r}: give name=value with a name of {known}")
    f = fields[key]
    kind = f.type if isinstance(f.type, type) else {"int": int, "float": float, "bool": bool, "str": str}[f.type]
    try:
        if kind is bool:
            if raw.lower() not in ("true", "false", "1", "0"):
                raise ValueError(raw)
            value = raw.lower() in ("true", "1")
        else:
            value = kind(raw)
    except ValueError:
        raise ValueError(f"--param {key}={raw}: {key} takes a value of type {kind.__name__}") from None
    return dataclasses.replace(params, **{key: value})
