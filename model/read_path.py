import math
from dataclasses import dataclass, fields


class ModelError(ValueError):
    pass


class _Figures:
    may_be_zero: tuple[str, ...] = ()

    def _check_numbers(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"{item.name} must be a finite number, is {value!r}")
            if value < 0 or (value == 0 and item.name not in self.may_be_zero):
                raise ModelError(f"{item.name} must be positive, is {value!r}")

    @classmethod
    def from_figures(cls, figures: dict):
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


@dataclass(frozen=True)
class BlockFigures(_Figures):
    vdd_v: float
    t_timing_ns: float     # CLK pin to RWL_EN
    t_row_ns: float        # RWL_EN to the RWL level of half the stack current
    c_rbl_ff: float
    v_trip_mv: float
    i_stack_ua: float
    i_keeper_ua: float
    t_sense_ns: float      # RBL at the trip to the sense output mid-swing

    may_be_zero = ("i_keeper_ua",)

    def __post_init__(self):
        self._check_numbers()
        if self.v_trip_mv >= 1000 * self.vdd_v:
            raise ModelError(f"trip point {self.v_trip_mv:g} mV is not below VDD ({self.vdd_v:g} V)")
        if self.i_stack_ua <= self.i_keeper_ua:
            raise ModelError(f"the keeper ({self.i_keeper_ua:g} uA) is not weaker than "
                             f"the stack ({self.i_stack_ua:g} uA), so RBL never reaches the trip")


@dataclass(frozen=True)
class GlobalStage(_Figures):
    vdd_v: float
    t_block_ns: float         # RWL_EN to the read block's REN
    c_grbl_ff: float
    v_trip_g_mv: float
    i_pd_ua: float            # footed pull-down, both gates at VDD
    i_gkeeper_ua: float
    t_global_sense_ns: float  # GRBL at the trip to the global sense output mid-swing

    may_be_zero = ("i_gkeeper_ua",)

    def __post_init__(self):
        self._check_numbers()
        if self.v_trip_g_mv >= 1000 * self.vdd_v:
            raise ModelError(f"global trip point {self.v_trip_g_mv:g} mV is not below VDD ({self.vdd_v:g} V)")
        if self.i_pd_ua <= self.i_gkeeper_ua:
            raise ModelError(f"the global keeper ({self.i_gkeeper_ua:g} uA) is not weaker than "
                             f"the pull-down ({self.i_pd_ua:g} uA), so GRBL never reaches the trip")


# READ ACCESS

def rbl_ns(block: BlockFigures) -> float:
    swing_v = block.vdd_v - block.v_trip_mv / 1000
    return block.c_rbl_ff * swing_v / (block.i_stack_ua - block.i_keeper_ua)  # fF V / uA is ns


def access_ns(block: BlockFigures) -> float:
    return block.t_timing_ns + block.t_row_ns + rbl_ns(block) + block.t_sense_ns


# READ ACCESS AT 64 WORDS
# The read block is the 16-word column with the footed pull-down as its sense's load, so its
# t_sense_ns runs from the RBL trip to the pull-down gate at the level of half its current.

def grbl_ns(stage: GlobalStage) -> float:
    swing_v = stage.vdd_v - stage.v_trip_g_mv / 1000
    return stage.c_grbl_ff * swing_v / (stage.i_pd_ua - stage.i_gkeeper_ua)


def access64_ns(block: BlockFigures, stage: GlobalStage) -> float:
    if block.vdd_v != stage.vdd_v:
        raise ModelError(f"the read block is at {block.vdd_v:g} V and the global stage at {stage.vdd_v:g} V")
    return (block.t_timing_ns + stage.t_block_ns + block.t_row_ns + rbl_ns(block)
            + block.t_sense_ns + grbl_ns(stage) + stage.t_global_sense_ns)
