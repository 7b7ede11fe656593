import argparse
import json
import sys

import numpy as np

from model.channel import BAND_HZ, Channel, peak


def table(record, source):
    channel = Channel(record["parameters"], record["temp_c"])
    budget = channel.budget()
    total = sum(power for _, _, power in budget)
    blocks = {}
    for block, _, power in budget:
        blocks[block] = blocks.get(block, 0.0) + power
    _, _, diff = channel.signal()
    diff_peak, diff_time = peak(diff)

    lines = [f"Output noise at outp - outn from the model, {BAND_HZ[0] / 1e3:g} kHz to {BAND_HZ[1] / 1e9:g} GHz, "
             f"corner {record['corner']} ({record['temp_c']:g} C), block parameters from {source}.",
             "bias_cgm's noise counts in each block that it feeds, and dc_replica's in gm_aux, as each "
             "block testbench runs on its own copies of them.", ""]
    lines += ["| Block | Source | Noise (uV rms) | Share of power (%) |", "|---|---|---|---|"]
    for block, source, power in budget:
        lines.append(f"| {block} | {source} | {np.sqrt(power) * 1e6:.1f} | {100 * power / total:.1f} |")
    lines += ["", "| Block | Noise (uV rms) | Share of power (%) |", "|---|---|---|"]
    for block, power in blocks.items():
        lines.append(f"| {block} | {np.sqrt(power) * 1e6:.1f} | {100 * power / total:.1f} |")
    lines += ["", "| Figure | Model | Transistors |", "|---|---|---|",
              f"| Total noise (uV rms) | {np.sqrt(total) * 1e6:.1f} | {record['spice']['noise_diff_v'] * 1e6:.1f} |",
              f"| Peak of outp - outn (mV) | {diff_peak * 1e3:.1f} | |",
              f"| Peaking time (ns) | {diff_time * 1e9:.1f} | |",
              f"| SNR | {diff_peak / np.sqrt(total):.0f} | |"]
    e = record["errors"]
    lines += ["", "| Error from the model | Value |", "|---|---|",
              f"| Differential offset, mean less and plus 3 sigma (mV) | {e['offset_low_v'] * 1e3:.1f} to {e['offset_high_v'] * 1e3:.1f} |",
              f"| Servo current into sum, systematic (uA) | {e['servo_sys_a'] * 1e6:.1f} |",
              f"| Servo current into sum, sigma (uA) | {e['servo_sigma_a'] * 1e6:.1f} |",
              f"| Share of the servo's range at 3 sigma (%) | {e['servo_share'] * 100:.0f} |"]
    return "\n".join(lines)


def command(name, render):
    """Prints render(record, path) for the model record named on the command line."""
    parser = argparse.ArgumentParser(prog=name)
    parser.add_argument("record", help="model.json written by the model testbench")
    args = parser.parse_args()
    try:
        record = json.load(open(args.record))
        text = render(record, args.record)
    except (OSError, ValueError, KeyError) as err:
        print(f"{name}: {args.record}: {err}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(command("budget", table))
