import numpy as np

# Transfers are polynomials in x = s/W_REF, so that poles from kHz to GHz stay near 1.
F_REF = 1e6
W_REF = 2 * np.pi * F_REF


class Transfer:
    """H(x) = num(x) / prod(den), with num and each factor a numpy poly1d in x = s/W_REF."""

    def __init__(self, num, den):
        self.num = np.poly1d(num)
        self.den = [np.poly1d(d) for d in den]

    def poles(self):
        roots = [np.roots(d.coeffs) for d in self.den if d.order > 0]
        return np.concatenate(roots) if roots else np.array([])

    def den_poly(self):
        out = np.poly1d([1.0])
        for d in self.den:
            out = out * d
        return out

    def __call__(self, f):
        x = 1j * np.asarray(f, dtype=float) / F_REF
        return self.num(x) / self.den_poly()(x)

    def __mul__(self, other):
        if isinstance(other, Transfer):
            return Transfer(self.num * other.num, self.den + other.den)
        return Transfer(self.num * other, self.den)

    __rmul__ = __mul__

    def __sub__(self, other):
        return self + other * -1.0

    def __add__(self, other):
        # common denominator from the factors of both, shared factors once
        mine, theirs = list(self.den), list(other.den)
        shared = []
        for d in list(mine):
            for e in theirs:
                if d.order == e.order and np.allclose(d.coeffs, e.coeffs, rtol=1e-12, atol=0):
                    shared.append(d)
                    mine.remove(d)
                    theirs.remove(e)
                    break
        num = self.num * _product(theirs) + other.num * _product(mine)
        return Transfer(num, shared + mine + theirs)


def _product(factors):
    out = np.poly1d([1.0])
    for d in factors:
        out = out * d
    return out


def band_power(h, white, corner, f1, f2):
    """Integral of white*(1 + corner/f)*|h(j 2 pi f)|^2 df from f1 to f2, in closed form.

    |h|^2 in u = f/F_REF is K + sum c_m/(u - u_m) over the poles u_m of h(ju) and h(-ju),
    so each term integrates to a logarithm, and the flicker part to logarithms over u_m.
    """
    if white < 0 or corner < 0:
        raise ValueError("noise density and flicker corner must not be negative")
    if not 0 < f1 < f2:
        raise ValueError("band must satisfy 0 < f1 < f2")
    den = h.den_poly()
    num = h.num
    if num.order > den.order:
        raise ValueError("transfer rises without bound, no finite noise")
    lead = den.coeffs[0]
    k_inf = (num.coeffs[0] / lead) ** 2 if num.order == den.order and np.any(num.coeffs) else 0.0
    dden = den.deriv()

    # poles of |h(ju)|^2: u = -j x_k from h(ju), u = +j x_k from h(-ju)
    poles, residues = [], []
    for xk in h.poles():
        if abs(xk.real) < 1e-12 * max(1.0, abs(xk)):
            raise ValueError("pole on the imaginary axis, no finite noise")
        common = num(xk) * num(-xk) / (dden(xk) * den(-xk))
        poles += [-1j * xk, 1j * xk]
        residues += [common / 1j, -common / 1j]
    poles = np.array(poles)
    residues = np.array(residues)
    if len(poles) > 1:
        gaps = np.abs(poles[:, None] - poles[None, :]) + np.eye(len(poles)) * 1e300
        if np.min(gaps) < 1e-9 * np.max(np.abs(poles)):
            raise ValueError("repeated pole, partial fractions need simple poles")

    u1, u2 = f1 / F_REF, f2 / F_REF
    logs = np.log(u2 - poles) - np.log(u1 - poles)
    flat = k_inf * (u2 - u1) + np.sum(residues * logs)
    uc = corner / F_REF
    flicker = uc * (k_inf * np.log(u2 / u1) + np.sum(residues / poles * (logs - np.log(u2 / u1))))
    return white * F_REF * float(np.real(flat + flicker))
