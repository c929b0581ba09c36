"""Draws the datasheet's plots from a loop testbench record (loop_wave.txt).

    python3 doc/plots/make_plots.py RECORD [FOLDER]

RECORD is the loop_wave.txt that the loop testbench writes in its run folder; the plots go to
FOLDER (default doc/plots). Each plot names its record's corner in its title when given as
--corner NAME. The PNG files in doc/plots are made by this script.
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from turnsense.post_loop import COLUMNS, WINDOW, loop_samples  # noqa: E402
from turnsense.sequence import Clock, Sequence  # noqa: E402
from turnsense.waves import read_wave  # noqa: E402


def code_of(wave):
    level = (wave["trim0"].max() + wave["trim0"].min()) / 2
    return sum((wave[f"trim{bit}"] > level).astype(int) << bit for bit in range(6))


def calibration_plot(wave, sequence, title, path):
    time_us = wave.time * 1e6
    end = wave.time < sequence.clock.rise[sequence.loop_start] + 2e-6
    fig, top = plt.subplots(figsize=(7, 3.6), dpi=90)
    top.plot(time_us[end], wave["v1"][end] * 1e3, lw=0.8, color="tab:blue")
    top.set_xlabel("time (us)")
    top.set_ylabel("v1, differential (mV)", color="tab:blue")
    right = top.twinx()
    right.step(time_us[end], code_of(wave)[end], where="post", color="tab:red", lw=1.2)
    right.set_ylabel("trim code", color="tab:red")
    right.set_ylim(-2, 66)
    top.set_title(title, fontsize=9)
    top.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def loop_plot(wave, sequence, title, path):
    x, bits = loop_samples(sequence, 2 * WINDOW)
    cycles = np.arange(len(bits))
    fig, (upper, lower) = plt.subplots(2, 1, figsize=(7, 4.6), dpi=90, sharex=True)
    start = sequence.clock.rise[sequence.loop_start]
    stop = sequence.clock.rise[sequence.loop_start + 2 * WINDOW]
    span = (wave.time >= start) & (wave.time <= stop)
    cycle_axis = (wave.time[span] - start) / sequence.clock.period
    upper.plot(cycle_axis, wave["v1"][span], lw=0.6, label="v1")
    upper.plot(cycle_axis, wave["v2"][span], lw=0.6, label="v2")
    upper.set_ylabel("differential (V)")
    upper.legend(loc="upper right", fontsize=8)
    upper.grid(alpha=0.3)
    upper.set_title(title, fontsize=9)
    running = np.convolve(bits, np.ones(16) / 16, mode="full")[: len(bits)]
    lower.step(cycles, running, where="post", lw=1, label="ones in the last 16 cycles / 16")
    lower.plot(cycles, (x + 1) / 2, lw=1, label="(x + 1) / 2, x = vin / 100 mV")
    lower.set_xlabel("loop cycle")
    lower.set_ylabel("ones density")
    lower.set_ylim(0, 1)
    lower.legend(loc="lower right", fontsize=8)
    lower.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("record")
    parser.add_argument("folder", nargs="?", default=str(Path(__file__).parent))
    parser.add_argument("--corner", default="typical")
    args = parser.parse_args()
    wave = read_wave(args.record, COLUMNS + ("v2",))
    sequence = Sequence(wave, Clock(wave))
    folder = Path(args.folder)
    source = f"loop testbench, first integrator extracted, {args.corner}"
    calibration_plot(wave, sequence, f"Start-up calibration\n({source})", folder / "calibration.png")
    loop_plot(wave, sequence, f"+20 mV then +40 mV through the shunt\n({source})", folder / "loop.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
