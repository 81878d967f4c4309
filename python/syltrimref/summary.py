"""Summaries of a signoff run's tempco figures for the datasheet: the two trim procedures side by
side over corners and mismatch seeds, and VREF's spread over the seeds."""

import math
import re
from pathlib import Path
from typing import Iterable, Mapping, Sequence

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def read_figures(path, names: Iterable[str]) -> dict:
    """The named figures that a command bench printed as 'name = value' into its log.

    A missing log, a missing figure, a figure printed twice or a value that is not a finite
    number raises ValueError."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} does not exist")
    wanted = set(names)
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in wanted:
            continue
        name, text = match.groups()
        if name in found:
            raise ValueError(f"{path} prints {name} twice")
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{path} prints {name} as {text!r}, not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path} prints {name} as {text!r}, not a finite number")
        found[name] = value
    missing = wanted - set(found)
    if missing:
        raise ValueError(f"{path} lacks {sorted(missing)}")
    return found


def _values(name: str, values: Sequence[float], minimum: int = 1) -> list:
    values = list(values)
    if len(values) < minimum:
        raise ValueError(f"{name} needs at least {minimum} values, got {len(values)}")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name} holds {value!r}, not a finite number")
    return values


def mean_sigma(values: Sequence[float]) -> tuple[float, float]:
    """Mean and sample standard deviation (n - 1) of at least two values."""
    values = _values("values", values, 2)
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma


def code_misses(errors: Sequence[float]) -> dict:
    """How many code errors are 0, 1, and 2 or more. Errors are whole, non-negative numbers."""
    errors = _values("code errors", errors)
    for error in errors:
        if error < 0 or error != int(error):
            raise ValueError(f"code error {error!r} is not a whole, non-negative number")
    return {"0": sum(error == 0 for error in errors), "1": sum(error == 1 for error in errors),
            "2 or more": sum(error >= 2 for error in errors)}


def compare(parts: Mapping[str, Mapping[str, float]]) -> dict:
    """The heating and level procedures over a set of parts (corners or seeds).

    parts maps a part's name to its tempco figures: code_error, tempco_ppm, level_code_error and
    level_tempco_ppm. Gives each procedure's misses and its worst tempco with the part it was
    found at."""
    if not parts:
        raise ValueError("no parts to compare")
    result = {}
    for procedure, error, tempco in (("heating", "code_error", "tempco_ppm"),
                                     ("level", "level_code_error", "level_tempco_ppm")):
        try:
            errors = [figures[error] for figures in parts.values()]
            tempcos = {name: figures[tempco] for name, figures in parts.items()}
        except KeyError as missing:
            raise ValueError(f"a part lacks {missing.args[0]}") from None
        _values(tempco, tempcos.values())
        worst = max(tempcos, key=lambda name: tempcos[name])
        result[procedure] = {"misses": code_misses(errors), "worst_ppm": tempcos[worst],
                             "worst_at": worst}
    return result
