#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# benches/sweep_plot.py
# Plot of the outphasing sweep for the driver document
# ------------------------------------------------------------------------------

import argparse
import os
import re
import sys

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURE = os.path.join(ROOT, "doc", "driver", "sweep.png")
STEP   = re.compile(r"^step (\d+): angle ([-\d.eE+]+) deg, (.*)$")
NEEDED = ("pout_dbm", "efficiency_pct", "backoff_db", "phase_deg")


class PlotError(Exception):
    pass


def steps(text):
    """The sweep's step lines as a list of dicts, in step order."""
    found = []
    for line in text.splitlines():
        match = STEP.match(line.strip())
        if not match:
            continue
        values = {"angle_deg": float(match.group(2))}
        for item in match.group(3).split(", "):
            name, _, number = item.partition(" ")
            try:
                values[name] = float(number)
            except ValueError:
                raise PlotError(f"step {match.group(1)}: {item!r} is not a name and a number")
        missing = [name for name in NEEDED if name not in values]
        if missing:
            raise PlotError(f"step {match.group(1)} lacks {', '.join(missing)}")
        if int(match.group(1)) != len(found):
            raise PlotError(f"step {match.group(1)} is out of order")
        found.append(values)
    if len(found) < 2:
        raise PlotError("the log holds fewer than two steps")
    return found


def plot(values, run, path=FIGURE):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    backoff = [step["backoff_db"] for step in values]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    top.plot(backoff, [step["pout_dbm"] for step in values], "o-", color="tab:blue")
    top.set_ylabel("Pout (dBm)", color="tab:blue")
    right = top.twinx()
    right.plot(backoff, [step["efficiency_pct"] for step in values], "s--", color="tab:red")
    right.set_ylabel("total efficiency (%)", color="tab:red")
    bottom.plot(backoff, [step["phase_deg"] for step in values], "o-", color="black")
    bottom.set_ylabel("output phase change (deg)")
    bottom.set_xlabel("back-off from saturation (dB)")
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    top.set_title(f"Outphasing sweep at tt, {run}", fontsize=9)
    figure.tight_layout()
    os.makedirs(os.path.dirname(path), exist_ok=True)
    figure.savefig(path, dpi=80, metadata={"Software": "benches/sweep_plot.py", "Source": run})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot a sweep run's steps into doc/driver/sweep.png")
    parser.add_argument("log", help="the sweep bench's command.log from signoff sim")
    parser.add_argument("--run", required=True, help="the run named under the plot, commit and date")
    args = parser.parse_args(argv)
    try:
        with open(args.log) as handle:
            values = steps(handle.read())
    except (OSError, PlotError) as error:
        sys.exit(f"sweep_plot: {error}")
    plot(values, args.run)


if __name__ == "__main__":
    main()
