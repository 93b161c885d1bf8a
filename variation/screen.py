# ==============================================================================
# screen.py    Choice of the dominant mismatch variables
# ==============================================================================

import math

KEEP = 6


def shares_left(effects, kept, figures):
    """{figure: share of its linear variance that the kept variables leave out}."""
    left = {}
    for figure in figures:
        total = sum(change[figure] ** 2 for change in effects.values())
        out = sum(change[figure] ** 2 for name, change in effects.items() if name not in kept)
        left[figure] = out / total if total > 0 else 0.0
    return left


def select(effects, scales, keep=KEEP):
    """Keep the variables that move the figures most.

    effects: {variable: {figure: change per sigma}}, scales: {figure: distance
    to its limit}. Each figure first gets its own largest variable against its
    limit. Each further place goes to the variable that most reduces the
    largest share of a figure's linear variance still left out, so that a
    figure spread over many devices gets enough of them for its surface to
    carry its spread. Returns the kept names in order and the shares left out.
    """
    if not effects:
        raise ValueError("no variables to screen")
    for figure, scale in scales.items():
        if not (math.isfinite(scale) and scale > 0):
            raise ValueError(f"scale of {figure} is {scale}, must be positive")
    scaled = {name: {figure: abs(change[figure]) / scales[figure] for figure in scales}
              for name, change in effects.items()}

    kept = []
    for figure in scales:
        top = max(scaled, key=lambda name: scaled[name][figure])
        if top not in kept and len(kept) < keep:
            kept.append(top)

    while len(kept) < min(keep, len(effects)):
        def worst_left(name):
            left = shares_left(effects, kept + [name], scales)
            return max(left.values()), -max(scaled[name].values())
        kept.append(min((name for name in effects if name not in kept), key=worst_left))

    return kept, shares_left(effects, kept, scales)
