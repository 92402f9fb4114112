import numpy as np


class MeasurementError(ValueError):
    pass


def as_vectors(minimum: int = 2, **vectors) -> list[np.ndarray]:
    arrays = []
    length = None
    for name, values in vectors.items():
        try:
            array = np.asarray(values, dtype=float)
        except (TypeError, ValueError):
            raise MeasurementError(f"{name} is not a numeric vector") from None
        if array.ndim != 1:
            raise MeasurementError(f"{name} must be one-dimensional, has shape {array.shape}")
        if length is None:
            length = array.size
        elif array.size != length:
            sizes = ", ".join(f"{key} {np.size(value)}" for key, value in vectors.items())
            raise MeasurementError(f"vectors differ in length ({sizes})")
        bad = np.flatnonzero(~np.isfinite(array))
        if bad.size:
            raise MeasurementError(f"{name} is not finite at point {bad[0]}")
        arrays.append(array)
    if length is not None and length < minimum:
        raise MeasurementError(f"{minimum} points needed, {length} given")
    return arrays


def stored_state(q: np.ndarray, qb: np.ndarray, resolved: float) -> float:
    split = q[0] - qb[0]
    if abs(split) < resolved:
        raise MeasurementError(
            f"state unresolved at the first point (q - qb = {split * 1e3:.1f} mV, "
            f"{resolved * 1e3:.0f} mV needed)"
        )
    return float(np.sign(split))


# NOISE SOURCE INSERTION

def flip_point(vn, q, qb, resolved: float = 0.05) -> float:
    vn, q, qb = as_vectors(vn=vn, q=q, qb=qb)
    if np.any(np.diff(vn) <= 0):
        step = int(np.flatnonzero(np.diff(vn) <= 0)[0])
        raise MeasurementError(f"vn must ascend, falls or repeats after point {step} ({vn[step]:g} V)")

    state = stored_state(q, qb, resolved)
    flipped = np.flatnonzero((q - qb) * state < 0)
    if flipped.size == 0:
        raise MeasurementError(
            f"cell never flipped up to vn = {vn[-1] * 1e3:.1f} mV, so the SNM is undecided"
        )
    return float(vn[flipped[0] - 1])


def noise_snm(sweeps, resolved: float = 0.05) -> float:
    points = [flip_point(vn, q, qb, resolved) for vn, q, qb in sweeps]
    if not points:
        raise MeasurementError("no noise sweeps given")
    return min(points)


# LARGEST SQUARE

def butterfly_lobes(x, left, right, min_side: float = 1e-3) -> tuple[float, float]:
    x, left, right = as_vectors(minimum=3, x=x, left=left, right=right)
    if np.any(np.diff(x) <= 0):
        step = int(np.flatnonzero(np.diff(x) <= 0)[0])
        raise MeasurementError(f"x must ascend, falls or repeats after point {step} ({x[step]:g} V)")

    # Rotate by 45 degrees. Along a line of constant t = q - qb the two curves sit
    # |w_left - w_right| / sqrt(2) apart, the diagonal of the square, so its side is half the gap in w.
    t_left = left - x
    w_left = left + x
    t_right = x - right
    w_right = x + right

    # Both curves must be single-valued in t, which holds for any falling transfer curve
    if np.any(np.diff(t_left) >= 0):
        step = int(np.flatnonzero(np.diff(t_left) >= 0)[0])
        raise MeasurementError(f"left rises faster than x near x = {x[step]:g} V, not an inverter curve")
    if np.any(np.diff(t_right) <= 0):
        step = int(np.flatnonzero(np.diff(t_right) <= 0)[0])
        raise MeasurementError(f"right rises faster than x near x = {x[step]:g} V, not an inverter curve")
    t_left, w_left = t_left[::-1], w_left[::-1]

    low = max(t_left[0], t_right[0])
    high = min(t_left[-1], t_right[-1])
    if low >= high:
        raise MeasurementError("the two curves share no diagonal, no butterfly")

    # Both rotated curves are piecewise linear, so their largest gap sits on a breakpoint
    grid = np.union1d(t_left, t_right)
    grid = np.union1d(grid[(grid > low) & (grid < high)], [low, high])
    side = (np.interp(grid, t_left, w_left) - np.interp(grid, t_right, w_right)) / 2

    upper = float(side.max())   # lobe with q above qb
    lower = float(-side.min())  # lobe with qb above q
    if upper < min_side or lower < min_side:
        raise MeasurementError(
            f"butterfly has no two lobes (largest squares {max(upper, 0) * 1e3:.1f} and "
            f"{max(lower, 0) * 1e3:.1f} mV), the cell is not bistable"
        )

    # Curves crossing only once, with a loop gain below one, also leave two regions
    # between them, but each on the wrong side of the crossing
    if grid[side.argmax()] <= grid[side.argmin()]:
        raise MeasurementError(
            "butterfly curves cross once with loop gain below one, the cell is not bistable"
        )
    return upper, lower


def butterfly_snm(x, left, right, min_side: float = 1e-3) -> float:
    return min(butterfly_lobes(x, left, right, min_side))
