import sys

import numpy as np

from model.budget import command
from model.channel import Channel, one_plus, peak
from model.integrals import Transfer, band_power

BANDS_HZ = [(1e3, 1e5), (1e5, 1e6), (1e6, 1e7), (1e7, 1e8), (1e8, 1e9)]


def main_alone(channel):
    """Peak and noise power at outn, where only tia_main's amplifier and Rf reach."""
    main, p = channel.main, channel.p["tia_main"]
    power = (band_power(main.out_per_noise(), p["en_white"], p["en_corner"], 1e3, 1e9)
             + band_power(main.out_per_current(), 4 * channel.kt / p["rf_ohm"], 0.0, 1e3, 1e9))
    main_peak, _ = peak(main.out_per_current() * -1.0)
    return main_peak, power


def ratio(channel, reference):
    _, _, diff = channel.signal()
    diff_peak, _ = peak(diff)
    main_peak, main_power = reference
    return (diff_peak / channel.total_rms()) / (main_peak / np.sqrt(main_power))


def matched(channel, noiseless):
    """outp per volt on in shaped as outn per volt on in, (1 + s (cin + cf) rf) / (1 + s rf cf)."""
    m = channel.main
    shape = Transfer(one_plus(m.rf * m.cf) + one_plus(m.cin * m.rf) - np.poly1d([1.0]), [one_plus(m.rf * m.cf)])
    channel.outp_per_input = lambda: shape
    if noiseless:
        terms = channel.terms
        channel.terms = lambda: [t for t in terms() if t[0] == "tia_main"]
    return channel


def report(record, _path):
    p, temp = record["parameters"], record["temp_c"]
    channel = Channel(p, temp)
    reference = main_alone(channel)
    m = channel.main
    lines = [f"snr_gain from the model: {ratio(channel, reference):.3f}",
             f"aux gain from in to outp at 1 kHz: {channel.gm * abs(channel.z_aux(1e3)):.1f}",
             f"corner of (cin + cf) rf: {1 / (2 * np.pi * (m.cin + m.cf) * m.rf) / 1e3:.0f} kHz", "",
             "| Band (Hz) | amplifier at outn | amplifier at outp - outn | Rf at outn | Rf at outp - outn "
             "| auxiliary blocks at outp - outn |", "|---|---|---|---|---|---|"]
    terms = channel.terms()
    pm = p["tia_main"]
    for f1, f2 in BANDS_HZ:
        cells = [band_power(m.out_per_noise(), pm["en_white"], pm["en_corner"], f1, f2),
                 band_power(terms[0][4], pm["en_white"], pm["en_corner"], f1, f2),
                 band_power(m.out_per_current(), 4 * channel.kt / pm["rf_ohm"], 0.0, f1, f2),
                 band_power(terms[1][4], 4 * channel.kt / pm["rf_ohm"], 0.0, f1, f2),
                 sum(band_power(h, w, fc, f1, f2) for block, _, w, fc, h in terms if block != "tia_main")]
        lines.append(f"| {f1:.0e} to {f2:.0e} | " + " | ".join(f"{np.sqrt(c) * 1e6:.0f} uV" for c in cells) + " |")
    lines += ["", "| Change, in the model alone | snr_gain |", "|---|---|"]
    for k in (0.5, 2.0):
        other = Channel(p, temp)
        other.gm *= k
        lines.append(f"| gm_aux's transconductance times {k:g}, its capacitance unchanged | {ratio(other, reference):.3f} |")
    lines.append(f"| outp shaped as outn per volt on in | {ratio(matched(Channel(p, temp), False), reference):.3f} |")
    lines.append(f"| the same, with a noiseless auxiliary path | {ratio(matched(Channel(p, temp), True), reference):.3f} |")
    return "\n".join(lines)


if __name__ == "__main__":
    sys.exit(command("snr_gain", report))
