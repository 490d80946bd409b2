"""Bring-up and margin scan of the lane logic on model words, for benches that need their results."""

import json
from pathlib import Path

from wolim.benches import logic as logic_bench


class BringUpError(RuntimeError):
    pass


class ScanError(RuntimeError):
    pass


def _prepare(params, folder, result_name):
    """Write PARAMS into FOLDER and build the design there; (folder, params path, result path)."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    params_path = folder / "params.json"
    if isinstance(params, (str, Path)):
        params = json.loads(Path(params).read_text())
    params_path.write_text(json.dumps(params))
    result = folder / result_name
    if result.exists():
        result.unlink()
    logic_bench.build(folder)
    return folder, params_path, result


def bring_up(params, folder, *, seed=1, loss_db=None):
    """Run the RTL sequencer on WordSource words at 0 ppm and no SJ, in one Icarus run in FOLDER.

    Returns ready, cause, the codes at the pins (ctle, fb, os, data_code, edge_code), phase_trace
    (u_cdr.phase in codes for the last 512 updates, all after ready when ready was reached),
    training ({(ctle, fb): {"plus": errors, "minus": errors}} at +/-4 codes), tie_broken,
    train_width, states and updates.
    """
    folder, params_path, result = _prepare(params, folder, "bring_up.json")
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


def margin_scan(params, folder, *, seed=1):
    """Bring the lane up on WordSource words (0 ppm, no SJ) and run one margin scan, in one Icarus run.

    Returns ctle, fb and trim (the offset code the scan centred on), map (the map bytes), geometry
    (the scan's rows, os_step, arrival, burst and relock as elaborated), status, busy, done, clipped
    and cause as read over the port, scan_updates and bring_up_updates, and codes_after (the codes
    at the pins once the scan had ended). Raises ScanError when the lane never got ready or the scan
    did not end with cause 0.
    """
    folder, params_path, path = _prepare(params, folder, "scan.json")
    environment = {"SCAN_PARAMS": str(params_path), "SCAN_RESULT": str(path), "SCAN_SEED": str(int(seed))}
    logic_bench.run_module(folder, "wolim.logic_scan", extra=environment, test_dir=logic_bench.ROOT)
    if not path.exists():
        raise ScanError(f"the scan run left no result; see {folder / 'wolim.logic_scan.log'}")
    result = json.loads(path.read_text())
    if not result["ready"]:
        raise ScanError(f"the lane did not get ready for the scan (cause {result['bring_up_cause']})")
    if result.get("waited") is None or not result.get("done") or result.get("cause") != 0:
        raise ScanError(f"the scan did not end cleanly: done {result.get('done')}, cause {result.get('cause')}")
    if result.get("map") is None:
        raise ScanError("the map could not be read over the port")
    result["ctle"] = result["codes"]["ctle"]
    result["fb"] = result["codes"]["fb"]
    return result
