import math
import os
import re
from pathlib import Path


class FigureError(ValueError):
    pass


_FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=(.*)$")


def read_figures(text_or_path) -> dict[str, float]:
    if isinstance(text_or_path, os.PathLike):
        is_path = True
    else:
        is_path = bool(text_or_path) and "\n" not in text_or_path and "=" not in text_or_path

    if is_path:
        path = os.fspath(text_or_path)
        try:
            text = Path(path).read_text(errors="replace")
        except OSError as error:
            raise FigureError(f"{path}: cannot read figures ({error.strerror})") from None
    else:
        text = text_or_path

    figures: dict[str, float] = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = _FIGURE_LINE.match(line)
        if not match:
            continue
        name, rest = match.group(1), match.group(2).split()

        # ngspice meas lines carry targ= and trig= after the value, so only the first word counts
        if not rest:
            raise FigureError(f"line {number}: figure '{name}' has no value")
        try:
            value = float(rest[0])
        except ValueError:
            raise FigureError(f"line {number}: figure '{name}' is not a number ('{rest[0]}')") from None
        if not math.isfinite(value):
            raise FigureError(f"line {number}: figure '{name}' is not finite ({rest[0]})")
        if name in figures and figures[name] != value:
            raise FigureError(
                f"line {number}: figure '{name}' printed twice ({figures[name]:g} and {value:g})"
            )
        figures[name] = value
    return figures


def require(figures: dict[str, float], names) -> dict[str, float]:
    missing = [name for name in names if name not in figures]
    if missing:
        raise FigureError(f"missing figure(s): {', '.join(missing)}")
    return {name: figures[name] for name in names}
