"""Error model of the macro's read: the bitline split at sense-enable and a read-failure estimate.

The split is built as the architecture's "One access" gives it:

    split = tracked + untracked
    tracked   = V_trip_drop * (C_RBL / C_BL) * (I_cell / I_rcell_total)
    untracked = t_end * I_cell / C_BL

The replica's k driving cells pull RBL down by V_trip_drop while the read cell pulls its bitline
down; the ratio of the two slopes is what the replica tracks. After the detector trips, the
wordline still takes t_end (full-current time, with the falling pass gate's channel charge) to
shut, and that part of the split is not tracked.

Every parameter comes from block simulations at the corner being modelled (benches/model.py);
nothing here is fitted. Mismatch comes from the kit's Pelgrom coefficients, read from its model
files at run time, times each device's sensitivity from a simulation: the sign-off header of a
bench without samples carries no mismatch (MC_MM_SWITCH=0), so no seeded sample is drawn here.
The read-failure probability is an estimate built from .noise and mismatch.
"""
import math
import pathlib
import re

import numpy as np


class ModelError(ValueError):
    """A parameter that the model can't use (missing, not finite, of the wrong sign)."""


def _finite_positive(name, value):
    if value is None or not math.isfinite(value) or value <= 0:
        raise ModelError(f"{name} must be finite and positive, got {value!r}")
    return value


def tracked_split(v_trip_drop, c_rbl, c_bl, i_cell, i_rcell_total):
    """Split built while the replica pulls RBL down to the trip.

    tracked = V_trip_drop * (C_RBL / C_BL) * (I_cell / I_rcell_total)
    """
    for name, v in (("v_trip_drop", v_trip_drop), ("c_rbl", c_rbl), ("c_bl", c_bl),
                    ("i_cell", i_cell), ("i_rcell_total", i_rcell_total)):
        _finite_positive(name, v)
    return v_trip_drop * (c_rbl / c_bl) * (i_cell / i_rcell_total)


def bitline_slope(i_cell, c_bl):
    """Slope of the read bitline: dV/dt = I_cell / C_BL."""
    return _finite_positive("i_cell", i_cell) / _finite_positive("c_bl", c_bl)


def untracked_split(t_end, i_cell, c_bl):
    """Split built after the detector trips: untracked = t_end * I_cell / C_BL."""
    if t_end is None or not math.isfinite(t_end) or t_end < 0:
        raise ModelError(f"t_end must be finite and not negative, got {t_end!r}")
    return t_end * bitline_slope(i_cell, c_bl)


def split(tracked, untracked):
    """split = tracked + untracked."""
    return tracked + untracked


def untracked_share(tracked, untracked):
    """Share of the split built after the trip: untracked / (tracked + untracked)."""
    return untracked / (tracked + untracked)


def charge_average(v, y, v_lo, v_hi):
    """Average of y over the swing from v_lo to v_hi: (1 / dV) * integral of y dV."""
    v, y = _swing(v, y, v_lo, v_hi)
    return np.trapezoid(y, v) / (v_hi - v_lo)


def fall_time(v, c, i, v_lo, v_hi):
    """Time for a line of capacitance C(V) discharged by I(V) to fall from v_hi to v_lo.

    t = integral from v_lo to v_hi of C(V) / I(V) dV
    """
    vv, cc = _swing(v, c, v_lo, v_hi)
    _, ii = _swing(v, i, v_lo, v_hi)
    if np.any(ii <= 0) or np.any(cc <= 0):
        raise ModelError("capacitance and current must be positive over the swing")
    return np.trapezoid(cc / ii, vv)


def time_average_current(v, c, i, v_lo, v_hi):
    """Current that discharges the same charge in the same time: Q / t over the swing.

    I_avg = integral(C dV) / integral(C / I dV), both from v_lo to v_hi
    """
    vv, cc = _swing(v, c, v_lo, v_hi)
    return np.trapezoid(cc, vv) / fall_time(v, c, i, v_lo, v_hi)


def _swing(v, y, v_lo, v_hi):
    """The samples of y(v) between v_lo and v_hi, ends interpolated, in rising v."""
    v = np.asarray(v, dtype=float)
    y = np.asarray(y, dtype=float)
    if v.shape != y.shape or v.size < 2:
        raise ModelError("a curve needs two or more points and equal lengths")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(y))):
        raise ModelError("a curve holds a value that is not finite")
    if not v_hi > v_lo:
        raise ModelError(f"empty swing {v_lo!r} to {v_hi!r}")
    order = np.argsort(v)
    v, y = v[order], y[order]
    if v_lo < v[0] - 1e-9 or v_hi > v[-1] + 1e-9:
        raise ModelError(f"swing {v_lo:.4g}-{v_hi:.4g} V outside the curve {v[0]:.4g}-{v[-1]:.4g} V")
    inner = (v > v_lo) & (v < v_hi)
    vv = np.concatenate(([v_lo], v[inner], [v_hi]))
    yy = np.concatenate(([np.interp(v_lo, v, y)], y[inner], [np.interp(v_hi, v, y)]))
    return vv, yy


def split_error_pct(model, macro):
    """Model against the transistors: 100 * |model - macro| / |macro|."""
    if macro is None or not math.isfinite(macro) or macro == 0:
        raise ModelError(f"the macro's split must be finite and non-zero, got {macro!r}")
    if model is None or not math.isfinite(model):
        raise ModelError(f"the model's split must be finite, got {model!r}")
    return 100.0 * abs(model - macro) / abs(macro)


def smallest_split(splits):
    """The smallest |split| of a read or a set of reads, and its index: the column that binds."""
    values = [abs(s) for s in splits]
    if not values or not all(math.isfinite(s) for s in values):
        raise ModelError("no split, or a split that is not finite")
    k = min(range(len(values)), key=values.__getitem__)
    return values[k], k


def worst_error_pct(model, macros):
    """Largest split_error_pct of one model split against several macro splits, and its index."""
    errs = [split_error_pct(model, m) for m in macros]
    if not errs:
        raise ModelError("no macro split")
    k = max(range(len(errs)), key=errs.__getitem__)
    return errs[k], k


# mismatch

def kit_mismatch(models_dir):
    """The kit's Pelgrom coefficients and the nfet's small-device factor, read from its files.

    Returns {"nfet": (A_vt in V um, factor(w, l)), "pfet": (A_vt, factor(w, l))}, where the kit's
    threshold sigma of one device is A_vt * factor(w, l) / sqrt(w * l) (w and l in um).
    """
    models_dir = pathlib.Path(models_dir)
    glob = (models_dir / "models_global.spice").read_text()
    fet = (models_dir / "models_fet.spice").read_text()
    out = {}
    for kind in ("nfet", "pfet"):
        name = f"sky130_fd_pr__{kind}_01v8"
        m = re.search(rf"^\+\s*sw_mm_vth0_{name}\s*=\s*([0-9.eE+-]+)", glob, re.M)
        if not m:
            raise ModelError(f"no Pelgrom coefficient for {name} in {models_dir}")
        a_vt = float(m.group(1))
        body = re.search(rf"^\.subckt\s+{name}\s+d g s b.*?^\.ends", fet, re.M | re.S)
        if not body:
            raise ModelError(f"no subcircuit {name} in {models_dir}")
        delvto = re.search(r"^\+\s*delvto\s*=\s*\{(.*)\}\s*$", body.group(0), re.M)
        if not delvto:
            raise ModelError(f"no delvto in {name}")
        out[kind] = (a_vt, _mismatch_factor(name, delvto.group(1)))
    return out


def _mismatch_factor(name, expr):
    """The factor that multiplies the mismatch term in the kit's delvto, as a function of w, l.

    nfet_01v8: delvto = swx_vth * (...)(...)(...), the mismatch inside swx_vth, so the product
    scales it; pfet_01v8: the mismatch term is added outside the product, factor 1.
    """
    expr = expr.replace(" ", "")
    if expr.startswith("swx_vth*"):
        product = expr[len("swx_vth*"):]
        if not re.fullmatch(r"[0-9.eE+\-*/()wl]+", product):
            raise ModelError(f"{name}: unexpected delvto factor {product!r}")
        code = compile(product, name, "eval")
        return lambda w, l: float(eval(code, {"__builtins__": {}}, {"w": w, "l": l}))
    if "sw_mm_vth0" in expr and "AGAUSS(0,1.0,1)/sqrt(l*w*mult)" in expr:
        tail = expr.split("+sw_mm_vth0", 1)[1]
        if ")*(" in tail:
            raise ModelError(f"{name}: the mismatch term is scaled in a way not read here")
        return lambda w, l: 1.0
    raise ModelError(f"{name}: the mismatch term is not where it was expected")


def sigma_vt(kit, kind, w, l):
    """Threshold sigma of one device: A_vt * factor(w, l) / sqrt(w * l), in V."""
    a_vt, factor = kit[kind]
    return a_vt * factor(w, l) / math.sqrt(w * l)


def combined_sigma(sensitivities, sigmas):
    """Sigma of a sum of independent terms: sqrt(sum (S_k * sigma_k)^2)."""
    if len(sensitivities) != len(sigmas) or not sensitivities:
        raise ModelError("one sensitivity for each sigma")
    return math.sqrt(sum((s * g) ** 2 for s, g in zip(sensitivities, sigmas)))


def sa_offset_sigma(sensitivities, sigmas):
    """Input-referred offset sigma of the sense amplifier.

    Each device's threshold shift moves the balance split by S_k (V/V); the two devices of a
    pair are independent, so each appears once here with its own sigma.
    sigma_os = sqrt(sum (S_k * sigma_vt_k)^2)
    """
    return combined_sigma(sensitivities, sigmas)


# failure probability

def gaussian_tail(x):
    """P(N(0, 1) > x) = erfc(x / sqrt(2)) / 2."""
    return 0.5 * math.erfc(x / math.sqrt(2.0))


def split_sigma(tracked, untracked, sigma_cell_rel, k):
    """Sigma of one cell's split from the cell's and the replica's current spread.

    A cell whose current is (1 + e) times the mean builds both parts (1 + e) times larger; the
    replica's k cells average their spread to sigma_cell_rel / sqrt(k), and a faster replica
    cuts the tracked part in proportion. So
        sigma_split^2 = ((tracked + untracked) * sigma_cell_rel)^2 + (tracked * sigma_cell_rel / sqrt(k))^2
    The first term is the cell's, the second the replica delay spread's.
    """
    cell = (tracked + untracked) * sigma_cell_rel
    replica = tracked * sigma_cell_rel / math.sqrt(k)
    return cell, replica


def read_margin_sigma(split_mean, sigma_cell, sigma_replica, sigma_offset, sigma_noise):
    """The read's margin in sigma: m = split / sqrt(sigma_cell^2 + sigma_replica^2 + sigma_offset^2 + sigma_noise^2)."""
    total = math.sqrt(sigma_cell ** 2 + sigma_replica ** 2 + sigma_offset ** 2 + sigma_noise ** 2)
    _finite_positive("total sigma", total)
    return split_mean / total


def pair_fail_probability(split_mean, sigma_cell, sigma_replica, sigma_offset, sigma_noise):
    """One cell read by one sense amplifier fails when its split is under the SA's offset plus noise.

    P = Q(m), m the read's margin in sigma
    """
    return gaussian_tail(read_margin_sigma(split_mean, sigma_cell, sigma_replica, sigma_offset, sigma_noise))


# the distributions' shape past about 7 sigma is not known from the kit's mismatch data, so the
# model stands behind no probability smaller than the Gaussian tail at 7 sigma
TRUSTED_SIGMA = 7.0


def stated_fail_probability(margin_sigma, n_pairs):
    """The macro's failure probability the model stands behind: the tail at min(m, 7 sigma).

    P_stated = 1 - (1 - Q(min(m, 7)))^n: equal to the estimate while m <= 7, a floor of about
    1.3e-12 a pair beyond it.
    """
    return macro_fail_probability(gaussian_tail(min(margin_sigma, TRUSTED_SIGMA)), n_pairs)


def macro_fail_probability(p_pair, n_pairs):
    """Union over the macro's independent cell and SA pairs: 1 - (1 - P)^n, kept exact for tiny P."""
    if not 0 <= p_pair <= 1:
        raise ModelError(f"a probability must lie in [0, 1], got {p_pair!r}")
    return -math.expm1(n_pairs * math.log1p(-p_pair)) if p_pair < 1 else 1.0
