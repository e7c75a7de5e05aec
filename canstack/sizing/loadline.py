# ------------------------------------------------------------------------------
# canstack/sizing/loadline.py
# Load resistance of the push-pull pair from its knee and target power
# ------------------------------------------------------------------------------

import math


class LoadLineError(ValueError):
    pass


def fundamental(vdd, vknee):
    """Peak fundamental of one output that swings from Vknee to VDD - Vknee as a square wave."""
    if not (vdd > 0 and 0 <= vknee < vdd / 2):
        raise LoadLineError(f"knee {vknee} V must lie between 0 and half of VDD ({vdd} V)")
    return 4 / math.pi * (vdd / 2 - vknee)


def load_resistance(vdd, vknee, power_w, loss_db=0.0):
    """Differential RL that takes POWER_W to the load through a network losing LOSS_DB.

    Each output is a square wave, so the differential fundamental is twice one side's
    (thesis, section 2.3.1, for two stacks that each swing rail to rail).
    """
    if not (math.isfinite(power_w) and power_w > 0):
        raise LoadLineError(f"power must be positive, got {power_w}")
    if not (math.isfinite(loss_db) and loss_db >= 0):
        raise LoadLineError(f"network loss must be 0 dB or more, got {loss_db}")
    differential = 2 * fundamental(vdd, vknee)
    at_outputs = power_w * 10 ** (loss_db / 10)
    return differential ** 2 / (2 * at_outputs)


def output_power(vdd, vknee, rl, loss_db=0.0):
    """Power at the load for a differential RL, the inverse of load_resistance."""
    if not (math.isfinite(rl) and rl > 0):
        raise LoadLineError(f"RL must be positive, got {rl}")
    if not (math.isfinite(loss_db) and loss_db >= 0):
        raise LoadLineError(f"network loss must be 0 dB or more, got {loss_db}")
    differential = 2 * fundamental(vdd, vknee)
    return differential ** 2 / (2 * rl) / 10 ** (loss_db / 10)
