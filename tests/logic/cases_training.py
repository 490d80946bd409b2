"""Training on model words at the three corners and over three channel losses."""

import cocotb

from wolim.logic_harness import CAUSE, STATE, Checks, best_os, corner_params, run_bring_up
from wolim.model.words import WordSource

# train's TIE_MARGIN
TIE_MARGIN = 16


async def training_case(dut, corner):
    checks = Checks(dut, f"training_{corner}")
    params, name = corner_params(corner)
    outcome = await run_bring_up(dut, WordSource(params))
    dut._log.info("params %s, outcome %s", name, {k: outcome[k] for k in ("ready", "cause", "codes", "train_width")})
    checks.figure("params", name)
    checks.figure("codes", outcome["codes"])
    checks.figure("train_width", outcome["train_width"])
    checks.figure("tie_broken", outcome["tie_broken"])
    checks.check("reaches ready", outcome["ready"] == 1, outcome["states"])
    checks.check("no cause code", outcome["cause"] == CAUSE["none"], outcome["cause"])
    checks.check("state ready over the port", outcome["state"] == STATE["ready"], outcome["state"])
    after_recal = [os for state, os in outcome["states"] if state == STATE["reacquire"]]
    want = best_os(params, outcome["codes"]["ctle"])
    checks.check("re-calibration with the far end live within one code of the balance",
                 bool(after_recal) and abs(after_recal[0] - want) <= 1, f"{after_recal[:1]} against {want}")
    checks.check("all 28 pairs measured at both offsets",
                 len(outcome["training"]) == 28 and all(len(v) == 2 for v in outcome["training"].values()),
                 len(outcome["training"]))
    checks.finish()


@cocotb.test()
async def training_tt(dut):
    await training_case(dut, "tt")


@cocotb.test()
async def training_ss_hot(dut):
    await training_case(dut, "ss_hot")


@cocotb.test()
async def training_ff_cold(dut):
    await training_case(dut, "ff_cold")


@cocotb.test()
async def training_channels(dut):
    checks = Checks(dut, "training_channels")
    params, name = corner_params("tt")
    chosen = {}
    for loss in (8.0, 14.0, 20.0):
        outcome = await run_bring_up(dut, WordSource(params, loss_db=loss))
        chosen[loss] = outcome["codes"]["ctle"] if outcome["ready"] else None
        checks.check(f"{loss:.0f} dB reaches ready", outcome["ready"] == 1,
                     f"cause {outcome['cause']}, codes {outcome['codes']}")
    checks.figure("ctle_by_loss", chosen)
    codes = [chosen[loss] for loss in (8.0, 14.0, 20.0)]
    checks.check("CTLE code does not fall as loss rises",
                 None not in codes and codes[0] <= codes[1] <= codes[2], codes)
    checks.check("8 dB channel does not take the top code", codes[0] is not None and codes[0] < 6, codes)
    checks.finish()


@cocotb.test()
async def training_tie_rule(dut):
    checks = Checks(dut, "training_tie_rule")
    params, name = corner_params("tt")

    # without noise or random jitter a short channel leaves several pairs clean at 7 codes
    source = WordSource(params, loss_db=3.0, noise_mv=0.0, rj_ps=0.0)
    outcome = await run_bring_up(dut, source)
    widest = [row for row in outcome["training_rows"] if abs(row["offset"]) == 7]
    totals = {}
    for row in widest:
        key = (row["ctle"], row["fb"])
        totals[key] = totals.get(key, 0) + row["errors"]
    least = min(totals.values()) if totals else None
    tied = sorted(key for key, total in totals.items() if total <= 2 * least + TIE_MARGIN)
    first = tied[0] if tied else None
    chosen = (outcome["codes"]["ctle"], outcome["codes"]["fb"])
    checks.figure("tied_at_7", tied)
    checks.figure("codes", outcome["codes"])
    checks.check("reaches ready", outcome["ready"] == 1, outcome["cause"])
    checks.check("a tie is left at 7 codes", len(tied) > 1, tied)
    checks.check("tie-broken bit over the port", outcome["tie_broken"] == 1, outcome["status"])
    checks.check("lowest CTLE, then feedback code of the tied set chosen", chosen == first,
                 f"{chosen} against {first}")
    checks.finish()
