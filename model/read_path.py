import math
from dataclasses import dataclass, fields


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class BlockFigures:
    vdd_v: float
    t_timing_ns: float     # CLK pin to RWL_EN
    t_row_ns: float        # RWL_EN to the RWL level of half the stack current
    c_rbl_ff: float
    v_trip_mv: float
    i_stack_ua: float
    i_keeper_ua: float
    t_sense_ns: float      # RBL at the trip to the sense output mid-swing

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"{item.name} must be a finite number, is {value!r}")
            if value < 0 or (value == 0 and item.name != "i_keeper_ua"):
                raise ModelError(f"{item.name} must be positive, is {value!r}")
        if self.v_trip_mv >= 1000 * self.vdd_v:
            raise ModelError(f"trip point {self.v_trip_mv:g} mV is not below VDD ({self.vdd_v:g} V)")
        if self.i_stack_ua <= self.i_keeper_ua:
            raise ModelError(f"the keeper ({self.i_keeper_ua:g} uA) is not weaker than "
                             f"the stack ({self.i_stack_ua:g} uA), so RBL never reaches the trip")

    @classmethod
    def from_figures(cls, figures: dict) -> "BlockFigures":
        names = [item.name for item in fields(cls)]
        missing = [name for name in names if name not in figures]
        if missing:
            raise ModelError(f"missing block figure(s): {', '.join(missing)}")
        values = {}
        for name in names:
            try:
                values[name] = float(figures[name])
            except (TypeError, ValueError):
                raise ModelError(f"block figure {name} is not a number ({figures[name]!r})") from None
        return cls(**values)


# READ ACCESS

def rbl_ns(block: BlockFigures) -> float:
    swing_v = block.vdd_v - block.v_trip_mv / 1000
    return block.c_rbl_ff * swing_v / (block.i_stack_ua - block.i_keeper_ua)  # fF V / uA is ns


def access_ns(block: BlockFigures) -> float:
    return block.t_timing_ns + block.t_row_ns + rbl_ns(block) + block.t_sense_ns
