import math


class CompareError(Exception):
    """Two figures cannot be compared."""


def error_pct(model, reference):
    """|model - reference| / reference, in percent; the reference must be a positive finite figure."""
    for name, value in (("model", model), ("reference", reference)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CompareError(f"the {name} figure is not a finite number: {value!r}")
    if reference <= 0:
        raise CompareError(f"the reference figure is not positive: {reference}")
    return 100.0 * abs(model - reference) / reference
