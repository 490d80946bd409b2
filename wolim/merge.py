"""Parallel MOS fingers of an extracted netlist merged into one device each (python3 -m wolim.merge IN OUT).

Magic extracts every finger of every unit as a device of its own, so the CTLE's 40 tail units come
out as 80 devices where the schematic has two. Fingers on the same four nets with the same sizes are
one device with m equal to their count. The kit's mismatch scales with sqrt(m w l), so a merged device
draws the spread of the fingers together. Capacitors, resistors and everything else pass unchanged.
"""

import pathlib
import sys

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def device_key(words):
    """(model, nets, sizes) of a MOS line with drain and source in a fixed order, and its multiplier."""
    nets, model = words[1:5], words[5].lower()
    params = dict(word.split("=", 1) for word in words[6:])
    multiplier = int(params.pop("m", "1"))
    drain, gate, source, bulk = nets
    if source < drain:
        drain, source = source, drain
        params = {SWAPPED.get(key, key): value for key, value in params.items()}
    return (model, (drain, gate, source, bulk), tuple(sorted(params.items()))), multiplier


def merge(lines):
    """The netlist LINES with parallel MOS devices merged; returns (lines, devices before, devices after)."""
    out, merged, first = [], {}, {}
    before = 0
    for number, line in enumerate(lines, 1):
        words = line.split()
        if words and words[0].startswith("+"):
            raise ValueError(f"line {number}: continuation lines are not read: {line.strip()}")
        is_mos = len(words) >= 6 and words[0][0] in "xX" and words[5].lower() in MOS
        if not is_mos:
            out.append(line)
            continue
        if any("=" not in word for word in words[6:]):
            raise ValueError(f"line {number}: unreadable device: {line.strip()}")
        before += 1
        key, multiplier = device_key(words)
        if key not in merged:
            merged[key] = 0
            first[key] = (len(out), words[0])
            out.append(None)
        merged[key] += multiplier
    if before == 0:
        raise ValueError("no MOS device in the netlist")
    for key, (index, name) in first.items():
        model, nets, params = key
        sizes = " ".join(f"{name_}={value}" for name_, value in params)
        out[index] = f"{name} {' '.join(nets)} {model} {sizes} m={merged[key]}"
    return out, before, len(merged)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m wolim.merge IN OUT", file=sys.stderr)
        return 2
    try:
        lines, before, after = merge(pathlib.Path(argv[0]).read_text().splitlines())
    except (OSError, ValueError) as err:
        print(f"merge: {err}", file=sys.stderr)
        return 1
    pathlib.Path(argv[1]).write_text("\n".join(lines) + "\n")
    print(f"merge: {before} MOS devices into {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
