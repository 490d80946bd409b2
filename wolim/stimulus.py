"""What the lane's decks send and when, shared by the transistor decks and the model."""

import numpy as np

from wolim import channel

BIT_RATE = 2e9
UI = 1.0 / BIT_RATE
CLOCK_PERIOD = 1e-9

# far end
SOURCE_SWING = 0.4          # differential peak to peak into a matched load
SOURCE_EDGE = 80e-12        # 0 to 100 %
SOURCE_OHMS = 50.0
PRBS_SEED = 0x5A
LEAD_IN = 2e-9              # source holds its mean level until the first bit

# quadrature clocks
CLOCK_SWING = 0.4
CLOCK_CM = 0.9
CLOCK_EDGE_20_80 = 100e-12
CLOCK_OHMS = 100.0

WORD_BITS = 8
WORD_TIME = WORD_BITS * UI
# words that leave the demultiplexers before the channel, the CTLE's common mode and the
# divider have settled are not compared
SETTLE = LEAD_IN + channel.delay() + 3e-9
PIPELINE = 6e-9             # slicer to word, with margin


def bits_for_words(count):
    """PRBS bits to send so that COUNT whole words leave the lane after SETTLE."""
    return int(np.ceil((SETTLE - LEAD_IN + PIPELINE + count * WORD_TIME) / UI))
