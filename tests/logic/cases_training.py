"""Training on model words at the three corners and over three channel losses."""

import cocotb

from wolim.logic_harness import CAUSE, STATE, Checks, ScriptedErrors, best_os, corner_params, run_bring_up
from wolim.model.words import WordSource

# train's TIE_MARGIN
TIE_MARGIN = 16


def totals_at(rows, width):
    """Errors at +WIDTH and -WIDTH added up for every pair measured at that width."""
    totals = {}
    for row in rows:
        if abs(row["offset"]) == width:
            key = (row["ctle"], row["fb"])
            totals[key] = totals.get(key, 0) + row["errors"]
    return totals


def margin_tied(totals):
    if not totals:
        return []
    least = min(totals.values())
    return sorted(key for key, total in totals.items() if total <= 2 * least + TIE_MARGIN)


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
    totals = totals_at(outcome["training_rows"], 7)
    tied = margin_tied(totals)
    fewest = min(tied, key=lambda key: (totals[key], key)) if tied else None
    chosen = (outcome["codes"]["ctle"], outcome["codes"]["fb"])
    checks.figure("tied_at_7", tied)
    checks.figure("totals_at_7", {f"{ctle},{fb}": totals[(ctle, fb)] for ctle, fb in tied})
    checks.figure("codes", outcome["codes"])
    checks.check("reaches ready", outcome["ready"] == 1, outcome["cause"])
    checks.check("a tie is left at 7 codes", len(tied) > 1, tied)
    checks.check("tie-broken bit over the port", outcome["tie_broken"] == 1, outcome["status"])
    checks.check("fewest errors at 7 codes chosen, lowest CTLE then feedback code among equal counts",
                 chosen == fewest, f"{chosen} against {fewest}")
    checks.finish()


@cocotb.test()
async def training_last_tie(dut):
    checks = Checks(dut, "training_last_tie")
    params, name = corner_params("tt")
    lower, higher = (3, 1), (5, 1)

    # Both pairs stay within the margin from 4 to 7 codes, the higher CTLE code with a few more errors
    # at 4 codes and half as many at 7. Every other pair counts hundreds of errors off centre.
    rates = {(*lower, 7): 1 / 16, (*higher, 4): 1 / 64, (*higher, 7): 1 / 32}
    source = ScriptedErrors(WordSource(params, loss_db=3.0, noise_mv=0.0, rj_ps=0.0), rates, other=0.5)
    outcome = await run_bring_up(dut, source)
    rows = outcome["training_rows"]
    at_4, at_7 = totals_at(rows, 4), totals_at(rows, 7)
    chosen = (outcome["codes"]["ctle"], outcome["codes"]["fb"])
    pairs = sorted((lower, higher))
    checks.figure("totals_at_4", {f"{ctle},{fb}": at_4.get((ctle, fb)) for ctle, fb in pairs})
    checks.figure("totals_at_7", {f"{ctle},{fb}": at_7.get((ctle, fb)) for ctle, fb in pairs})
    checks.figure("codes", outcome["codes"])
    checks.figure("train_width", outcome["train_width"])
    checks.check("reaches ready", outcome["ready"] == 1, f"cause {outcome['cause']}")
    checks.check("all 28 pairs measured at 4 codes", len(at_4) == 28, len(at_4))
    checks.check("the two pairs alone tied by the margin at 4 codes", margin_tied(at_4) == pairs,
                 {key: at_4[key] for key in margin_tied(at_4)})
    checks.check("the two pairs alone measured at 7 codes and still tied", sorted(at_7) == pairs
                 and margin_tied(at_7) == pairs, at_7)
    checks.check("higher CTLE code with fewer errors at 7 codes",
                 at_7.get(higher, 0) < at_7.get(lower, 0), at_7)
    checks.check("train width 7 over the port", outcome["train_width"] == 7, outcome["train_width"])
    checks.check("tie-broken bit over the port", outcome["tie_broken"] == 1, outcome["status"])
    checks.check("fewest errors at 7 codes chosen over the lowest CTLE code", chosen == higher,
                 f"{chosen} against {higher}")
    checks.finish()
