import sys
from pathlib import Path

import numpy as np

from tac8t.rawfile import read_raw
from tac8t.read64_bench import global_figures
from tac8t.snm import MeasurementError

from .bench import (CAP_RAMP_NS, DECKS, FAILURES, BenchError, build_deck, corner, local_column,
                    run_block, simulate, swing_ns, volts)
from .read_path import BlockFigures, GlobalStage, access64_ns, grbl_ns, rbl_ns

# GLOBAL STAGE CURRENTS

def half_current_level(gate, current) -> float:
    half = 0.5 * current[-1]
    above = np.flatnonzero(current >= half)
    if current[-1] <= 0 or above.size == 0 or above[0] == 0:
        raise MeasurementError("the pull-down current does not rise with its gate")
    k = above[0]
    return float(np.interp(half, current[k - 1:k + 1], gate[k - 1:k + 1]))

def global_currents(folder: Path, vdd: float) -> dict[str, float]:
    simulate("global_currents.sp", build_deck(DECKS / "global_currents.sp"), folder)
    found = global_figures(folder / "global_currents.raw", vdd)
    figures = {"v_trip_g_mv": found["v_trip_mv"], "i_pd_ua": found["i_pd_ua"], "i_gkeeper_ua": found["i_keeper_ua"]}

    gate = read_raw(folder / "pd_gate.raw")
    try:
        figures["pd_level_mv"] = half_current_level(gate["v(sg)"], gate["i(i_pd)"]) * 1e3
    except MeasurementError as error:
        raise MeasurementError(f"global_currents.sp in {folder}: {error}") from None
    return figures

# MODEL AT 64 WORDS

def main() -> int:
    try:
        top, vdd = corner()
        found, rwl_level_mv = local_column(top, vdd)

        stage = {"vdd_v": vdd}
        stage.update(global_currents(top / "global_currents", vdd))
        pd_level_mv = stage.pop("pd_level_mv")

        stage["t_block_ns"] = run_block("block_enable", top / "block_enable", ["block_ns"])["block_ns"]

        stage["c_grbl_ff"] = run_block("grbl_cap", top / "grbl_cap", ["c_grbl_ff"], {
            "v_trip_g": volts(stage["v_trip_g_mv"]), "ramp": f"{CAP_RAMP_NS}n"})["c_grbl_ff"]

        # Each sense input falls at its bitline's slope at the trip
        rbl_fall = swing_ns(vdd, found["i_stack_ua"] - found["i_keeper_ua"], found["c_rbl_ff"],
                            "the keeper is not weaker than the stack")
        found["t_sense_ns"] = run_block("local_sense", top / "local_sense", ["local_sense_ns"], {
            "v_trip": volts(found["v_trip_mv"]), "rbl_fall": f"{rbl_fall:.5f}n",
            "pd_level": volts(pd_level_mv)})["local_sense_ns"]

        grbl_fall = swing_ns(vdd, stage["i_pd_ua"] - stage["i_gkeeper_ua"], stage["c_grbl_ff"],
                             "the global keeper is not weaker than the pull-down")
        stage["t_global_sense_ns"] = run_block("global_sense", top / "global_sense", ["global_sense_ns"], {
            "v_trip_g": volts(stage["v_trip_g_mv"]), "grbl_fall": f"{grbl_fall:.5f}n"})["global_sense_ns"]

        block = BlockFigures.from_figures(found)
        global_stage = GlobalStage.from_figures(stage)
        model = access64_ns(block, global_stage)
    except FAILURES as error:
        print(f"model.bench64: {error}", file=sys.stderr)
        return 1

    print(f"t_timing_ns = {block.t_timing_ns:.4f}")
    print(f"t_block_ns = {global_stage.t_block_ns:.4f}")
    print(f"rwl_level_mv = {rwl_level_mv:.1f}")
    print(f"t_row_ns = {block.t_row_ns:.4f}")
    print(f"c_rbl_ff = {block.c_rbl_ff:.3f}")
    print(f"v_trip_mv = {block.v_trip_mv:.1f}")
    print(f"i_stack_ua = {block.i_stack_ua:.3f}")
    print(f"i_keeper_ua = {block.i_keeper_ua:.3f}")
    print(f"t_rbl_ns = {rbl_ns(block):.4f}")
    print(f"pd_level_mv = {pd_level_mv:.1f}")
    print(f"t_local_sense_ns = {block.t_sense_ns:.4f}")
    print(f"c_grbl_ff = {global_stage.c_grbl_ff:.3f}")
    print(f"v_trip_g_mv = {global_stage.v_trip_g_mv:.1f}")
    print(f"i_pd_ua = {global_stage.i_pd_ua:.3f}")
    print(f"i_gkeeper_ua = {global_stage.i_gkeeper_ua:.3f}")
    print(f"gkeeper_pd_pct = {100 * global_stage.i_gkeeper_ua / global_stage.i_pd_ua:.2f}")
    print(f"t_grbl_ns = {grbl_ns(global_stage):.4f}")
    print(f"t_global_sense_ns = {global_stage.t_global_sense_ns:.4f}")
    print(f"access_ns = {model:.4f}")
    return 0

if __name__ == "__main__":
    sys.exit(main())
