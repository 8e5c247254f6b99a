"""Corner helpers"""


def worst(values, lower_is_worse):
    """Worst corner of {corner: value}, as (corner, value). Ties keep the first listed."""
    if not values:
        raise ValueError("no corner to pick from")
    pick = min if lower_is_worse else max
    corner = pick(values, key=lambda name: values[name])
    return corner, values[corner]
