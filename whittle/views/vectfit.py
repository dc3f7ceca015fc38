"""Rational approximation of a sampled frequency response by vector fitting (Gustavsen & Semlyen 1999):
H(s) ~ d + sum over poles of residue/(s - pole), poles stable and real or in conjugate pairs.
Used to turn the measured open-circuit gain of the amplifier into sections of the Verilog-A model."""
from __future__ import annotations

import numpy as np


def _basis(s: np.ndarray, poles: list[complex]) -> np.ndarray:
    """Partial-fraction columns; a pole with imag > 0 stands for the conjugate pair (two real unknowns)."""
    cols = []
    for a in poles:
        if a.imag == 0:
            cols.append(1 / (s - a.real))
        else:
            cols.append(1 / (s - a) + 1 / (s - a.conjugate()))
            cols.append(1j / (s - a) - 1j / (s - a.conjugate()))
    return np.array(cols).T


def _real_lstsq(m: np.ndarray, rhs: np.ndarray) -> np.ndarray:
    x, *_ = np.linalg.lstsq(np.vstack([m.real, m.imag]), np.concatenate([rhs.real, rhs.imag]), rcond=None)
    return x


def _relocate(poles: list[complex], ct: np.ndarray) -> list[complex]:
    """Zeros of the weighting function sigma(s) = new poles (unstable ones mirrored)."""
    n = len(ct)
    a_mat, b = np.zeros((n, n)), np.zeros(n)
    k = 0
    for a in poles:
        if a.imag == 0:
            a_mat[k, k], b[k] = a.real, 1.0
            k += 1
        else:
            a_mat[k:k + 2, k:k + 2] = [[a.real, a.imag], [-a.imag, a.real]]
            b[k] = 2.0
            k += 2
    new = []
    for e in np.linalg.eigvals(a_mat - np.outer(b, ct)):
        e = complex(-abs(e.real), e.imag)
        if abs(e.imag) <= 1e-9 * abs(e):
            new.append(complex(e.real, 0.0))
        elif e.imag > 0:
            new.append(e)
    return sorted(new, key=abs)


def start_poles(fmin: float, fmax: float, npairs: int) -> list[complex]:
    """Lightly damped conjugate pairs spread log-evenly over [fmin, fmax] (the usual VF start)."""
    w = 2 * np.pi * np.logspace(np.log10(fmin), np.log10(fmax), npairs)
    return [complex(-x / 100, x) for x in w]


def vectfit(f: np.ndarray, h: np.ndarray, poles: list[complex], weight: np.ndarray, n_iter: int = 20):
    """Fit h(f) (complex samples) with the given starting poles. Returns (poles, coefficients, fitted h):
    coefficients = one per real pole, two per pair (see _basis), then the constant d."""
    s = 2j * np.pi * np.asarray(f, float)
    h = np.asarray(h, complex)
    poles = list(poles)
    for _ in range(n_iter):
        phi = _basis(s, poles)
        n = phi.shape[1]
        m = np.hstack([phi, np.ones((len(s), 1)), -h[:, None] * phi]) * weight[:, None]
        x = _real_lstsq(m, h * weight)
        poles = _relocate(poles, x[n + 1:])
    full = np.hstack([_basis(s, poles), np.ones((len(s), 1))])
    x = _real_lstsq(full * weight[:, None], h * weight)
    return poles, x, full @ x


def to_sections(poles: list[complex], coef: np.ndarray) -> tuple[float, list[dict]]:
    """(d, sections) in the model's normalized form:
    real:  g / (1 + s/w)                         {"kind": "real", "f", "g"}
    pair:  (c0 + c1 s') / (1 + s'/q + s'^2), s' = s/wn     {"kind": "pair", "f", "q", "c0", "c1"}"""
    secs, k = [], 0
    for a in poles:
        if a.imag == 0:
            r = coef[k]
            secs.append({"kind": "real", "f": -a.real / (2 * np.pi), "g": float(-r / a.real)})
            k += 1
        else:
            r = complex(coef[k], coef[k + 1])
            wn = abs(a)
            b1 = 2 * r.real
            b0 = -2 * (r * a.conjugate()).real
            secs.append({"kind": "pair", "f": wn / (2 * np.pi), "q": float(wn / (-2 * a.real)),
                         "c0": float(b0 / wn ** 2), "c1": float(b1 / wn)})
            k += 2
    return float(coef[-1]), secs


def sections_response(d: float, secs: list[dict], f) -> np.ndarray:
    s = 2j * np.pi * np.asarray(f, float)
    h = np.full(s.shape, d, dtype=complex)
    for sec in secs:
        w = 2 * np.pi * sec["f"]
        if sec["kind"] == "real":
            h += sec["g"] / (1 + s / w)
        else:
            sp = s / w
            h += (sec["c0"] + sec["c1"] * sp) / (1 + sp / sec["q"] + sp ** 2)
    return h
