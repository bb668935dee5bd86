import math

KEYS = {
    "max": lambda value: value,
    "min": lambda value: -value,
    "magnitude": abs,
}


def worst(figures, limit):
    """(name, value) of the worst figure against a max limit, a min limit,
    or by magnitude. figures is a mapping or a sequence of (name, value);
    on a tie the first one listed wins."""
    if limit not in KEYS:
        raise ValueError(f"limit must be one of {', '.join(KEYS)}, not {limit!r}")
    items = list(figures.items()) if hasattr(figures, "items") else list(figures)
    if not items:
        raise ValueError("no figures to pick from")

    checked = []
    for name, value in items:
        if isinstance(value, bool):
            raise ValueError(f"{name} is not a number")
        try:
            value = float(value)
        except (TypeError, ValueError):
            raise ValueError(f"{name} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{name} is {value}")
        checked.append((name, value))

    key = KEYS[limit]
    return max(checked, key=lambda item: key(item[1]))
