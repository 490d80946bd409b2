"""Bring-up of the lane logic on model words, for benches that need the codes it finds."""

import json
from pathlib import Path

from wolim.benches import logic as logic_bench


class BringUpError(RuntimeError):
    pass


def bring_up(params, folder, *, seed=1, loss_db=None):
    """Run the RTL sequencer on WordSource words at 0 ppm and no SJ, in one Icarus run in FOLDER.

    Returns ready, cause, the codes at the pins (ctle, fb, os, data_code, edge_code), phase_trace
    (u_cdr.phase in codes for the last 512 updates, all after ready when ready was reached),
    training ({(ctle, fb): {"plus": errors, "minus": errors}} at +/-4 codes), tie_broken,
    train_width, states and updates.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    params_path = folder / "params.json"
    if isinstance(params, (str, Path)):
        params = json.loads(Path(params).read_text())
    params_path.write_text(json.dumps(params))
    result = folder / "bring_up.json"
    if result.exists():
        result.unlink()

    logic_bench.build(folder)
    environment = {
        "BRING_UP_PARAMS": str(params_path),
        "BRING_UP_RESULT": str(result),
        "BRING_UP_SEED": str(int(seed)),
        "BRING_UP_LOSS_DB": "" if loss_db is None else repr(float(loss_db)),
    }
    logic_bench.run_module(folder, "wolim.logic_bringup", extra=environment, test_dir=logic_bench.ROOT)
    if not result.exists():
        raise BringUpError(f"the bring-up run left no result; see {folder / 'wolim.logic_bringup.log'}")
    outcome = json.loads(result.read_text())

    training = {}
    for key, row in outcome.pop("training").items():
        ctle, fb = (int(part) for part in key.split(","))
        training[(ctle, fb)] = row
    codes = outcome.pop("codes")
    outcome.update(codes)
    outcome["training"] = training
    outcome["ready"] = bool(outcome["ready"])
    return outcome
