"""Plots the channel's insertion loss, model and netlist, into doc/channel_loss.png."""

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from wolim import channel  # noqa: E402
from wolim.ngspice import ROOT, read_wrdata, run  # noqa: E402

OUTPUT = ROOT / "doc" / "channel_loss.png"
GENERATOR = "python3 -m wolim.plots_channel"

AC_DECK = """channel netlist insertion loss
.include benches/channel.spice
xchannel inp inn outp outn channel
vsp sp 0 dc 0 ac 1
vsn sn 0 dc 0 ac 1 180
rsp sp inp 50
rsn sn inn 50
rlp outp 0 50
rln outn 0 50
.control
ac dec 40 10meg 10g
let loss = -db(v(outp) - v(outn))
wrdata loss.txt loss
.endc
.end
"""


def netlist_loss():
    folder = ROOT / "build" / "plots_channel"
    run(AC_DECK, folder, "loss")
    data = read_wrdata(folder / "loss.txt", ["loss"])
    return data["x"], data["loss"]


def main():
    freq = np.logspace(7, 10, 301)
    net_freq, net_loss = netlist_loss()

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.semilogx(freq / 1e9, channel.loss_db(freq), label="model (ABCD of RLGC sections)")
    axes.semilogx(net_freq / 1e9, net_loss, "--", label="netlist, ngspice AC (fitted 10 MHz to 5 GHz)")
    axes.axvline(1.0, color="grey", linewidth=0.8)
    axes.annotate(f"{channel.loss_db(1e9):.2f} dB at 1 GHz (model)", (1.0, channel.loss_db(1e9)),
                  xytext=(0.03, 20), textcoords="data")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("insertion loss (dB)")
    axes.set_title("Channel insertion loss between 50 ohm ports, pads excluded", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="upper left", fontsize=8)
    figure.text(0.99, 0.01, GENERATOR, ha="right", va="bottom", fontsize=6, color="grey")
    figure.tight_layout()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUTPUT)


if __name__ == "__main__":
    main()
