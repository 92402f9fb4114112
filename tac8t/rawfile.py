import os
import re
from dataclasses import dataclass, field

import numpy as np


class RawFileError(ValueError):
    pass


_REQUIRED = ("Plotname", "Flags", "No. Variables", "No. Points", "Variables")
_HEADER_LINE = re.compile(rb"^[A-Za-z][A-Za-z. ]*:")


@dataclass
class RawData:
    path: str
    title: str
    plotname: str
    flags: str
    names: list[str]
    kinds: list[str]
    values: np.ndarray  # points x variables
    header: dict[str, str] = field(default_factory=dict)

    @property
    def scale_name(self) -> str:
        return self.names[0]

    @property
    def scale(self) -> np.ndarray:
        return self.values[:, 0]

    @property
    def points(self) -> int:
        return self.values.shape[0]

    def _index(self, name: str) -> int | None:
        lowered = [n.lower() for n in self.names]
        key = name.strip().lower()
        candidates = [key]

        # ngspice writes a voltage-typed let vector q as v(q), so accept either form
        match = re.fullmatch(r"v\((.*)\)", key)
        if match:
            candidates.append(match.group(1))
        else:
            candidates.append(f"v({key})")

        for candidate in candidates:
            if candidate in lowered:
                return lowered.index(candidate)
        return None

    def __contains__(self, name: str) -> bool:
        return self._index(name) is not None

    def __getitem__(self, name: str) -> np.ndarray:
        index = self._index(name)
        if index is None:
            raise RawFileError(
                f"{self.path}: no vector '{name}' in plot '{self.plotname}' "
                f"(has {', '.join(self.names)})"
            )
        return self.values[:, index]

    def vector(self, name: str) -> np.ndarray:
        return self[name]


def read_raw(path, plot: int = 0) -> RawData:
    plots = read_raw_plots(path, stop_after=plot)
    if plot >= len(plots):
        raise RawFileError(f"{path}: has {len(plots)} plot(s), plot {plot} was asked for")
    return plots[plot]


def read_raw_plots(path, stop_after: int | None = None) -> list[RawData]:
    path = os.fspath(path)
    try:
        with open(path, "rb") as handle:
            content = handle.read()
    except FileNotFoundError:
        raise RawFileError(f"{path}: raw file not found") from None
    except OSError as error:
        raise RawFileError(f"{path}: cannot read raw file ({error.strerror})") from None

    if not content.strip():
        raise RawFileError(f"{path}: raw file is empty")

    plots = []
    position = 0
    while position < len(content) and content[position:].strip():
        plot, position = _read_plot(path, content, position, len(plots))
        plots.append(plot)
        if stop_after is not None and len(plots) > stop_after:
            break
    return plots


def _next_line(content: bytes, position: int) -> tuple[bytes, int]:
    end = content.find(b"\n", position)
    if end < 0:
        return content[position:], len(content)
    return content[position:end], end + 1


def _read_plot(path: str, content: bytes, position: int, number: int):
    where = f"{path} (plot {number})"
    header: dict[str, str] = {}
    names: list[str] = []
    kinds: list[str] = []
    data_format = None

    # HEADER
    while position < len(content):
        line, position = _next_line(content, position)
        text = line.decode("latin-1").rstrip("\r")
        if not text.strip():
            continue
        key, colon, rest = text.partition(":")
        if not colon:
            raise RawFileError(f"{where}: unexpected header line '{text.strip()}'")
        key = key.strip()

        if key in ("Binary", "Values"):
            data_format = key
            break

        if key == "Variables":
            header[key] = ""
            count = _header_int(where, header, "No. Variables")
            for _ in range(count):
                line, position = _next_line(content, position)
                fields = line.decode("latin-1").split()
                if len(fields) < 3 or not fields[0].isdigit():
                    raise RawFileError(f"{where}: garbled variable line '{line.decode('latin-1').strip()}'")
                names.append(fields[1])
                kinds.append(fields[2])
            continue

        header[key] = rest.strip()

    if data_format is None:
        raise RawFileError(f"{where}: no 'Binary:' or 'Values:' line, the header is incomplete")

    missing = [key for key in _REQUIRED if key not in header]
    if missing:
        raise RawFileError(f"{where}: header lacks {', '.join(repr(key + ':') for key in missing)}")

    variables = _header_int(where, header, "No. Variables")
    points = _header_int(where, header, "No. Points")
    if variables < 1:
        raise RawFileError(f"{where}: no variables")

    flags = header["Flags"].lower().split()
    if "complex" in flags:
        raise RawFileError(f"{where}: complex data (plot '{header['Plotname']}') is not supported")
    if "real" not in flags:
        raise RawFileError(f"{where}: unknown flags '{header['Flags']}'")

    # DATA
    if data_format == "Binary":
        values, position = _binary_values(where, content, position, variables, points)
    else:
        values, position = _ascii_values(where, content, position, variables, points)

    plot = RawData(
        path=path,
        title=header.get("Title", ""),
        plotname=header["Plotname"],
        flags=header["Flags"],
        names=names,
        kinds=kinds,
        values=values,
        header=header,
    )
    return plot, position


def _header_int(where: str, header: dict[str, str], key: str) -> int:
    if key not in header:
        raise RawFileError(f"{where}: header lacks '{key}:'")
    try:
        value = int(header[key])
    except ValueError:
        raise RawFileError(f"{where}: '{key}: {header[key]}' is not a count") from None
    if value < 0:
        raise RawFileError(f"{where}: '{key}: {value}' is negative")
    return value


def _binary_values(where, content, position, variables, points):
    size = variables * points * 8
    available = len(content) - position
    if available < size:
        complete = available // (variables * 8)
        raise RawFileError(
            f"{where}: truncated, {complete} of {points} points present "
            f"({available} of {size} data bytes)"
        )
    values = np.frombuffer(content, dtype="<f8", count=variables * points, offset=position)
    return values.reshape(points, variables).copy(), position + size


def _ascii_values(where, content, position, variables, points):
    # The data ends at the next plot's header or at the end of the file
    lines = []
    while position < len(content):
        line, following = _next_line(content, position)
        if _HEADER_LINE.match(line):
            break
        lines.append(line)
        position = following

    tokens = b" ".join(lines).split()
    per_point = variables + 1
    if len(tokens) < per_point * points:
        complete = len(tokens) // per_point
        raise RawFileError(f"{where}: truncated, {complete} of {points} points present")
    if len(tokens) > per_point * points:
        raise RawFileError(f"{where}: more data than the {points} points in the header")

    values = np.empty((points, variables))
    for point in range(points):
        row = tokens[point * per_point:(point + 1) * per_point]
        if row[0].decode("latin-1") != str(point):
            raise RawFileError(f"{where}: point {point} is numbered '{row[0].decode('latin-1')}'")
        for index, token in enumerate(row[1:]):
            try:
                values[point, index] = float(token)
            except ValueError:
                raise RawFileError(
                    f"{where}: non-numeric value '{token.decode('latin-1')}' at point {point}"
                ) from None
    return values, position


def run_folder(argv: list[str]) -> str:
    if len(argv) > 1:
        folder = argv[1]
    else:
        folder = os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        raise RawFileError("no run folder, give it as the first argument or in SIGNOFF_DIR")
    if not os.path.isdir(folder):
        raise RawFileError(f"{folder}: run folder not found")
    return folder
