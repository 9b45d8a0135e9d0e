import math

from measure.errors import MeasureError


class CornerError(MeasureError):
    pass


def badness(value, sense):
    if sense == "max":
        return value
    if sense == "min":
        return -value
    if sense == "abs":
        return abs(value)
    raise CornerError(f"unknown sense {sense!r} (use max, min or abs)")


def worst(figures, sense):
    if not figures:
        raise CornerError("no corner results")
    for corner, value in figures.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CornerError(f"corner {corner} has no finite result ({value!r})")
    # ties go to the larger value, then to the first corner name in sorted order
    ranked = sorted(figures.items(), key=lambda item: str(item[0]))
    best = None
    for corner, value in ranked:
        key = (badness(value, sense), value)
        if best is None or key > best[0]:
            best = (key, corner, value)
    return best[1], best[2]
