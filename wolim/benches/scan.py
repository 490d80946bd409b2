"""Scan bench: block simulations at the corner, the model, then the RTL margin scan on it in Icarus."""

import json
import sys

from wolim import blocks, logic, margin, ngspice
from wolim.cpu import CpuClock

SEED = 1


def map_lines(passes, codes, trim):
    """The pass map as comment lines, highest offset code on top."""
    lines = [f"# map: offset code against the trimmed {trim} (rows), phase offset -8 to +7 codes (columns)"]
    for row in range(passes.shape[0] - 1, -1, -1):
        label = "clipped" if codes[row] is None else f"{codes[row] - trim:+d}"
        lines.append(f"# {label:>7} " + "".join("#" if bit else "." for bit in passes[row]))
    return lines


def main():
    clock = CpuClock()
    env = ngspice.bench_env()
    env["generator"] = f"signoff sim signoff/wolim.toml scan --corner {env['corner']}"
    params = blocks.measure(env, env["dir"] / "blocks")
    (env["dir"] / "params.json").write_text(json.dumps(params, indent=1) + "\n")
    print(f"cpu_blocks_s = {clock.lap():.0f}")

    # RTL bring-up and scan on the model's words
    scan = logic.margin_scan(params, env["dir"] / "scan", seed=SEED)
    print(f"cpu_scan_s = {clock.lap():.0f}")

    # model at the codes the logic chose
    result = margin.compare(params, scan, seed=SEED)
    print(f"cpu_model_s = {clock.lap():.0f}")

    geometry = scan["geometry"]
    burst_bits = geometry["burst"] * margin.UPDATE_BITS
    view = ngspice.view(ngspice.netlist_text(env["netlist"]))
    print(f"# RTL margin scan on model words at {env['corner']} (seed {SEED}, 0 ppm, no SJ), "
          f"blocks from the {view}; a point passes on a clean burst of {burst_bits} bits")
    print("# the model's width and height are the passing points the scan can expect, from the chance of a "
          "clean burst over the model loop's code histogram on the statistical eye of the lane's PRBS7")
    for line in map_lines(result["passes"], result["row_codes"], scan["trim"]):
        print(line)
    print(f"ctle = {scan['ctle']}")
    print(f"fb = {scan['fb']}")
    print(f"trim_code = {scan['trim']}")
    print(f"clipped = {scan['clipped']}")
    print(f"burst_bits = {burst_bits}")
    print(f"bring_up_updates = {scan['bring_up_updates']}")
    print(f"scan_updates = {scan['scan_updates']}")
    print(f"width_codes = {result['width_codes']:.0f}")
    print(f"height_codes = {result['height_codes']:.0f}")
    print(f"model_width_codes = {result['model_width_codes']:.2f}")
    print(f"model_height_codes = {result['model_height_codes']:.1f}")
    print(f"random_data_width_codes = {result['random_data_width_codes']:.2f}")
    print(f"width_error_codes = {result['width_error_codes']:.2f}")
    print(f"cpu_s = {clock.total() - clock.start:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, logic.ScanError, ValueError) as error:
        print(f"scan bench failed: {error}", file=sys.stderr)
        sys.exit(1)
