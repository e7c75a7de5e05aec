# ------------------------------------------------------------------------------
# tests/test_loadline_sim.py
# Load line against an ideal switched pair in ngspice
# ------------------------------------------------------------------------------

import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from canstack.measure import stack, waveform  # noqa: E402
from canstack.sizing import loadline  # noqa: E402

VDD      = 3.3
F0       = 2.4e9
PERIOD   = 1 / F0
EDGE     = 10e-12
PERIODS  = 20
WINDOW   = 10       # periods at the end of the run
TARGET   = 20e-3    # W
RON_LOW  = 0.5      # ohm
RON_KNEE = 50.0     # ohm

DECK = """* loadline_pair.sp, ideal switched push-pull pair into RL
VDD  VDD  0 {vdd}
VA   A    0 PULSE(0 1 0 {edge:.9e} {edge:.9e} {width:.9e} {period:.9e})
VB   B    0 PULSE(1 0 0 {edge:.9e} {edge:.9e} {width:.9e} {period:.9e})
SHP  VDD  OUTP A 0 sw
SLP  OUTP 0    B 0 sw
SHN  VDD  OUTN B 0 sw
SLN  OUTN 0    A 0 sw
RL   OUTP OUTN {rl:.9e}
.model sw sw vt=0.5 vh=0 ron={ron} roff=1e9

.control
tran 1p {stop:.9e} 0 1p
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata waves.txt v(outp) v(outn)
quit
.endc
.end
"""


def simulate(rl, ron, folder):
    """Fundamental power in RL, total power in RL and the OUTP plateaus."""
    deck = DECK.format(vdd=VDD, edge=EDGE, width=PERIOD / 2 - EDGE, period=PERIOD, rl=rl,
                       ron=ron, stop=PERIODS * PERIOD)
    stack.run(deck, str(folder), "loadline_pair")
    table = waveform.read_table(os.path.join(str(folder), "waves.txt"), ["v(outp)", "v(outn)"])
    time, outp = table["time"], table["v(outp)"]
    difference = outp - table["v(outn)"]

    stop = time[-1]
    start = stop - WINDOW * PERIOD
    assert start > PERIODS * PERIOD / 3
    amplitude = waveform.harmonic(time, difference, F0, 1, start, stop)
    fundamental = abs(amplitude) ** 2 / (2 * rl)
    total = waveform.mean(time, difference ** 2, start, stop) / rl

    # medians keep the few points on the edges out of the plateaus
    late = outp[time >= start]
    low = float(np.median(late[late < VDD / 2]))
    high = float(np.median(late[late > VDD / 2]))
    return fundamental, total, low, high


def test_rail_to_rail(tmp_path):
    rl = loadline.load_resistance(VDD, 0.0, TARGET)
    fundamental, total, low, high = simulate(rl, RON_LOW, tmp_path)
    assert abs(fundamental - TARGET) <= 0.03 * TARGET
    assert abs(total - TARGET * math.pi ** 2 / 8) <= 0.03 * TARGET * math.pi ** 2 / 8
    assert low < 0.01 and high > VDD - 0.01


def test_knee(tmp_path):
    rl = loadline.load_resistance(VDD, 0.0, TARGET)
    fundamental, _, low, high = simulate(rl, RON_KNEE, tmp_path)
    knee = (low + VDD - high) / 2
    assert knee > 0.2
    assert abs(low - (VDD - high)) < 0.01

    # the knee must matter, so that a load line that ignored it would miss
    assert abs(loadline.load_resistance(VDD, knee, fundamental) - rl) <= 0.05 * rl
    assert abs(loadline.load_resistance(VDD, 0.0, fundamental) - rl) > 0.2 * rl
