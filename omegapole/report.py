import json
import math
from pathlib import Path

# Committed reports carry floats at six significant digits. Unrounded, two hosts wrote
# gm_pass_heavy_s as 0.014179869799276183 and 0.014179869799275982, and the clean clone was refused.
SIGNIFICANT = 6


class ReportError(Exception):
    pass


def rounded(value, digits=SIGNIFICANT):
    """value with every float in it rounded to digits significant digits; other types as they are."""
    if isinstance(value, bool) or value is None or isinstance(value, (int, str)):
        return value
    if isinstance(value, float):
        if not math.isfinite(value):
            raise ReportError(f"{value!r} is not a finite number")
        return float(f"{value:.{digits}g}")
    if isinstance(value, dict):
        return {key: rounded(item, digits) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [rounded(item, digits) for item in value]
    if hasattr(value, "item") and callable(value.item):     # numpy scalars
        return rounded(value.item(), digits)
    raise ReportError(f"cannot write {type(value).__name__} {value!r} to a report")


def write_json(path, report):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(rounded(report), indent=1) + "\n")
    return path
