import numpy as np

from model.integrals import W_REF, Transfer, band_power

K_B = 1.380649e-23
BAND_HZ = (1e3, 1e9)


def one_plus(tau):
    """1 + s*tau in x = s/W_REF."""
    return np.poly1d([tau * W_REF, 1.0])


def times_s(k):
    """s*k in x."""
    return np.poly1d([k * W_REF, 0.0])


class Stage:
    """Shunt-feedback stage: gain a0/(1 + s tau), feedback rf parallel cf, cin at its input to ground.

    P(s) = (1 + s tau)(1 + s rf cf) + a0 (1 + s rf cf) + s cin rf (1 + s tau)
    out/i = -a0 rf / P, v_in/i = rf (1 + s tau) / P for a current i into the input,
    v_in/e = -a0 (1 + s rf cf) / P and out/e = -a0 (1 + s rf cf + s cin rf) / P for the amplifier's
    input noise e.
    """

    def __init__(self, a0, tau, rf, cf, cin):
        self.a0, self.tau, self.rf, self.cf, self.cin = a0, tau, rf, cf, cin
        self.poly = (one_plus(tau) * one_plus(rf * cf) + a0 * one_plus(rf * cf)
                     + times_s(cin * rf) * one_plus(tau))

    def out_per_current(self):
        return Transfer([-self.a0 * self.rf], [self.poly])

    def input_per_current(self):
        return Transfer(self.rf * one_plus(self.tau), [self.poly])

    def input_per_noise(self):
        return Transfer(-self.a0 * one_plus(self.rf * self.cf), [self.poly])

    def out_per_noise(self):
        return Transfer(-self.a0 * (one_plus(self.rf * self.cf) + times_s(self.cin * self.rf)), [self.poly])


class Channel:
    """Both paths, the servo loop and every noise source, from the block parameters of one corner."""

    def __init__(self, p, temp_c):
        self.p = p
        self.kt = K_B * (temp_c + 273.15)
        m, a, g, s, w = p["tia_main"], p["tia_aux"], p["gm_aux"], p["servo"], p["wires"]
        # node capacitances: each stage's own, less its feedback capacitor, plus its neighbours
        self.c_in = p["detector"]["cdet_f"] + m["ctot_f"] - m["cf_f"] + g["cin_f"] + w["in"]
        self.c_sum = a["ctot_f"] - a["cf_f"] + g["cout_f"] + s["cout_f"] + w["sum"]
        self.main = Stage(m["a0"], 1 / (2 * np.pi * m["fa_hz"]), m["rf_ohm"], m["cf_f"], self.c_in)
        self.aux = Stage(a["a0"], 1 / (2 * np.pi * a["fa_hz"]), a["rf_ohm"], a["cf_f"], self.c_sum)
        self.gm = g["gm_s"]

        # tia_aux turns the current drawn from sum into outp
        self.z_aux = self.aux.out_per_current() * -1.0
        # servo loop T = K za / s, which high-passes outp - outn by 1/(1 + T)
        x_poly = np.poly1d([1.0, 0.0]) * self.aux.poly
        loop = s["k_rad"] / W_REF * self.aux.a0 * self.aux.rf
        self.servo_hp = Transfer(x_poly, [x_poly + loop])
        self.servo_lp = Transfer([loop], [x_poly + loop])

    def outp_per_input(self):
        return self.z_aux * self.gm

    def signal(self):
        """outp and outn of each path, and outp - outn with the servo's high-pass, per ampere of detector current."""
        outp = self.outp_per_input() * self.main.input_per_current()
        outn = self.main.out_per_current()
        return outp, outn, (outp - outn) * self.servo_hp

    def terms(self):
        """(block, source, white density, flicker corner, transfer to outp - outn)."""
        p, main, aux = self.p, self.main, self.aux
        m, a, g, s = p["tia_main"], p["tia_aux"], p["gm_aux"], p["servo"]
        hp = self.servo_hp
        out = []
        # sources on in reach both paths, so each is one term with the transfer of both
        h_p = self.outp_per_input() * main.input_per_noise()
        out.append(("tia_main", "amplifier", m["en_white"], m["en_corner"], (h_p - main.out_per_noise()) * hp))
        h_p = self.outp_per_input() * main.input_per_current()
        out.append(("tia_main", "Rf", 4 * self.kt / m["rf_ohm"], 0.0, (h_p - main.out_per_current()) * hp))
        # sources on sum reach outp only
        out.append(("gm_aux", "output current", g["in_white"], g["in_corner"], self.z_aux * hp))
        out.append(("tia_aux", "amplifier", a["en_white"], a["en_corner"], aux.out_per_noise() * hp))
        out.append(("tia_aux", "Rf", 4 * self.kt / a["rf_ohm"], 0.0, self.z_aux * hp))
        out.append(("servo", "input voltage", s["es_white"], 0.0, self.servo_lp))
        out.append(("servo", "output current", s["is_white"], 0.0, self.z_aux * hp))
        return out

    def budget(self):
        """Output noise power of each term at outp - outn, V^2, over the specification's band."""
        return [(block, source, band_power(h, white, corner, *BAND_HZ))
                for block, source, white, corner, h in self.terms()]

    def total_rms(self):
        return float(np.sqrt(sum(power for _, _, power in self.budget())))


def pulse_response(h, amplitude=2.5e-6, edge=1e-9, top=30e-9, span=200e-9, step=0.02e-9):
    """Response of h to the detector pulse: time, output."""
    from scipy import signal

    order = np.arange(h.num.order, -1, -1)
    num = h.num.coeffs / W_REF ** order
    den_x = h.den_poly()
    den = den_x.coeffs / W_REF ** np.arange(den_x.order, -1, -1)
    t = np.arange(0.0, span, step)
    current = amplitude * np.clip(np.minimum(t / edge, (2 * edge + top - t) / edge), 0.0, 1.0)
    _, out, _ = signal.lsim((num, den), current, t)
    return t, out


def peak(h):
    """Peak of the pulse response and its time from the pulse onset."""
    t, out = pulse_response(h)
    k = int(np.argmax(out))
    return float(out[k]), float(t[k])
