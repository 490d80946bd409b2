"""Wiring capacitance by net in an extracted netlist (python3 -m wolim.wiring NETLIST)."""

import pathlib
import sys

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value_farad(text):
    """A SPICE capacitance: a plain number or one with a scale letter (8.5f, 1.2p)."""
    text = text.lower()
    try:
        return float(text)
    except ValueError:
        pass
    if text[-1:] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    raise ValueError(f"unreadable value {text!r}")


def wiring_ff(lines):
    """Capacitance on each net in fF from the capacitor cards (C...); a coupling counts on both of its nets."""
    nets = {}
    found = False
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0][0] not in "cC":
            continue
        if len(fields) < 4:
            raise ValueError(f"line {number}: a capacitor needs two nets and a value: {line.strip()}")
        try:
            farad = value_farad(fields[3])
        except ValueError:
            raise ValueError(f"line {number}: unreadable value {fields[3]!r}") from None
        found = True
        for net in set(fields[1:3]):
            nets[net] = nets.get(net, 0.0) + farad * 1e15
    if not found:
        raise ValueError("no capacitor in the netlist")
    return nets


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m wolim.wiring NETLIST", file=sys.stderr)
        return 2
    try:
        nets = wiring_ff(pathlib.Path(argv[0]).read_text().splitlines())
    except (OSError, ValueError) as err:
        print(f"wiring: {err}", file=sys.stderr)
        return 1
    for net, value in sorted(nets.items(), key=lambda item: -item[1]):
        print(f"{net} {value:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
