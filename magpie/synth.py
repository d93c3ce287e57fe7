"""Capacitor ratios of the third-order LDI ladder from its lowpass prototype.

We compute the doubly terminated prototype, map it onto three stray-insensitive
SC integrators with LDI prewarping, fit the exact sampled-data response of the
chosen switch phasing back to the prototype, scale the node levels and build
every capacitor from whole MIM units plus at most one matched rectangle.
"""

import argparse
import dataclasses
import json
import math
import numbers
import pathlib
import sys

import numpy as np

BRANCHES = ("cin", "ct1", "c21", "ci1", "c12", "c32", "ci2", "c23", "ct3", "ci3")

MIM_FF_PER_UM2 = 2.0
MIM_DW_UM = 0.15
GRID_UM = 0.005
FRACTION_MIN = 0.002

# typical kit figures, only for the informational cross-check of the perimeter term
KIT_AREA_FF_PER_UM2 = 2.0
KIT_PERIM_FF_PER_UM = 0.19
KIT_DW_UM = -0.025

RIPPLE_MAX_DB = 3.0
HALF_POWER_DB = 10.0 * math.log10(0.5)


class SynthesisError(ValueError):
    pass


# input checks

def check_order(order, kind="chebyshev"):
    if isinstance(order, bool) or not isinstance(order, numbers.Integral):
        raise SynthesisError(f"order must be a whole number, got {order!r}")
    order = int(order)
    if order < 1:
        raise SynthesisError(f"order must be at least 1, got {order}")
    if kind == "chebyshev" and order % 2 == 0:
        raise SynthesisError(
            f"order {order} is even: the equal-termination Chebyshev ladder exists only for odd orders")
    return order


def check_ripple(ripple_db):
    if isinstance(ripple_db, bool) or not isinstance(ripple_db, numbers.Real):
        raise SynthesisError(f"ripple must be a number of dB, got {ripple_db!r}")
    ripple_db = float(ripple_db)
    if not math.isfinite(ripple_db):
        raise SynthesisError(f"ripple must be finite, got {ripple_db}")
    if ripple_db < 0:
        raise SynthesisError(f"ripple must not be negative, got {ripple_db} dB")
    if ripple_db > RIPPLE_MAX_DB:
        raise SynthesisError(f"ripple of {ripple_db} dB is outside 0 to {RIPPLE_MAX_DB} dB")
    return ripple_db


def check_clock_to_edge(ratio):
    if isinstance(ratio, bool) or not isinstance(ratio, numbers.Real) or not math.isfinite(ratio):
        raise SynthesisError(f"clock-to-edge ratio must be a finite number, got {ratio!r}")
    if ratio <= 8:
        raise SynthesisError(f"clock-to-edge ratio must exceed 8 so that 4 fedge is below fs/2, got {ratio}")
    return float(ratio)


def resolve_kind(kind, ripple_db):
    if kind is None:
        kind = "butterworth" if ripple_db == 0 else "chebyshev"
    if kind not in ("butterworth", "chebyshev"):
        raise SynthesisError(f"kind must be butterworth or chebyshev, got {kind!r}")
    if kind == "butterworth" and ripple_db not in (None, 0):
        raise SynthesisError(f"a Butterworth prototype has no ripple, got {ripple_db} dB")
    if kind == "chebyshev" and ripple_db == 0:
        raise SynthesisError("a Chebyshev prototype needs a ripple above 0 dB")
    return kind


# prototype

def prototype(order, ripple_db=0.0, kind=None):
    """Element values g1..gN of the equal-termination lowpass ladder."""
    ripple_db = check_ripple(ripple_db)
    kind = resolve_kind(kind, ripple_db)
    order = check_order(order, kind)
    k = np.arange(1, order + 1)
    if kind == "butterworth":
        return [float(x) for x in 2 * np.sin((2 * k - 1) * np.pi / (2 * order))]

    beta = math.log(1 / math.tanh(ripple_db / (40 / math.log(10))))
    gamma = math.sinh(beta / (2 * order))
    a = np.sin((2 * k - 1) * np.pi / (2 * order))
    b = gamma ** 2 + np.sin(k * np.pi / order) ** 2
    g = [2 * a[0] / gamma]
    for i in range(1, order):
        g.append(4 * a[i - 1] * a[i] / (b[i - 1] * g[i - 1]))
    return [float(x) for x in g]


def prototype_response(g, omega):
    """2 Vout/Vsource of the ladder (shunt C first) at s = j omega, so DC is 1."""
    s = 1j * np.asarray(omega, dtype=float)
    a, b = np.ones_like(s), np.zeros_like(s)
    c, d = np.zeros_like(s), np.ones_like(s)
    for index, value in enumerate(g):
        if index % 2 == 0:
            c, d = c + s * value * a, d + s * value * b
        else:
            a, b = a + s * value * c, b + s * value * d
    return 2 / (a + b + c + d)


def prototype_3db(g):
    low, high = 0.0, 1.0
    while 20 * np.log10(abs(prototype_response(g, high))) > HALF_POWER_DB:
        low, high = high, 2 * high
    for _ in range(200):
        mid = 0.5 * (low + high)
        if 20 * np.log10(abs(prototype_response(g, mid))) > HALF_POWER_DB:
            low = mid
        else:
            high = mid
    return 0.5 * (low + high)


def mapped_omega(x, clock_to_edge):
    """Prototype frequency seen by the LDI ladder at f = x fedge."""
    return np.sin(np.pi * np.asarray(x, dtype=float) / clock_to_edge) / math.sin(math.pi / clock_to_edge)


def prototype_gain_db(g, x, clock_to_edge):
    return 20 * np.log10(np.abs(prototype_response(g, mapped_omega(x, clock_to_edge))))


# sampled-data ladder

@dataclasses.dataclass
class Ladder:
    cin: float
    ct1: float
    c21: float
    ci1: float
    c12: float
    c32: float
    ci2: float
    c23: float
    ct3: float
    ci3: float

    def as_dict(self):
        return dataclasses.asdict(self)


def ladder_matrix(ladder, theta):
    """Charge equations of the three integrators, one row each, at z = exp(j theta)."""
    z = np.exp(1j * theta)
    h = np.exp(0.5j * theta)
    zi = 1 / z
    hi = 1 / h
    m = np.zeros(theta.shape + (3, 3), dtype=complex)
    L = ladder

    m[..., 0, 0] = L.ci1 * (1 - zi) + L.ct1
    m[..., 0, 1] = L.c21 * hi

    m[..., 1, 0] = -L.c12
    m[..., 1, 1] = L.ci2 * h * (1 - zi)
    m[..., 1, 2] = L.c32

    m[..., 2, 1] = -L.c23 * h
    m[..., 2, 2] = L.ci3 * (z - 1) + L.ct3 * z
    return m


def node_responses(ladder, x, clock_to_edge):
    """Phasors of V1(n), V2(n+1/2) and V3(n) for a unit input tone at f = x fedge."""
    theta = 2 * np.pi * np.asarray(x, dtype=float) / clock_to_edge
    rhs = np.zeros(theta.shape + (3,), dtype=complex)
    rhs[..., 0] = ladder.cin * np.exp(-0.5j * theta)
    nodes = np.linalg.solve(ladder_matrix(ladder, theta), rhs[..., None])[..., 0]
    return nodes[..., 0], nodes[..., 1], nodes[..., 2]


def charge_responses(ladder, x, clock_to_edge):
    """|V3| for a unit charge added to each integrator once a clock, at f = x fedge.

    Capacitances are in the ladder's own unit, so the result is in volts per (that unit x 1 V).
    """
    theta = 2 * np.pi * np.asarray(x, dtype=float) / clock_to_edge
    m = ladder_matrix(ladder, theta)
    gains = []
    for row in range(3):
        rhs = np.zeros(theta.shape + (3,), dtype=complex)
        rhs[..., row] = 1
        gains.append(np.abs(np.linalg.solve(m, rhs[..., None])[..., 0][..., 2]))
    return gains


def response(ladder, x, clock_to_edge):
    """H(z) from Vin samples to VOUT samples, both taken at the end of phase 2."""
    theta = 2 * np.pi * np.asarray(x, dtype=float) / clock_to_edge
    return node_responses(ladder, x, clock_to_edge)[2] * np.exp(-0.5j * theta)


def gain_db(ladder, x, clock_to_edge):
    return 20 * np.log10(np.abs(response(ladder, x, clock_to_edge)))


def ldi_ratios(g, clock_to_edge):
    return [value / (2 * math.sin(math.pi / clock_to_edge)) for value in g]


def ldi_ladder(g, clock_to_edge):
    ci1, ci2, ci3 = ldi_ratios(g, clock_to_edge)
    return Ladder(cin=2.0, ct1=1.0, c21=1.0, ci1=ci1, c12=1.0, c32=1.0, ci2=ci2, c23=1.0, ct3=1.0, ci3=ci3)


def unit_dc_input(ladder):
    """Input branch that gives exactly 0 dB at DC."""
    L = ladder
    return L.ct1 * L.c32 / L.c12 + L.c21 * L.ct3 / L.c23


def fit(g, clock_to_edge, start=None, points=400, iterations=200):
    """Least squares in dB against the mapped prototype, up to 2 fedge."""
    ladder = start or ldi_ladder(g, clock_to_edge)
    x = np.linspace(0.0, 2.0, points + 1)[1:]
    target = prototype_gain_db(g, x, clock_to_edge)
    names = ("ct1", "ct3", "ci1", "ci2", "ci3")

    def build(p):
        trial = dataclasses.replace(ladder, **dict(zip(names, p)))
        trial.cin = unit_dc_input(trial)
        return trial

    def residual(p):
        return gain_db(build(p), x, clock_to_edge) - target

    p = np.array([getattr(ladder, name) for name in names], dtype=float)
    r = residual(p)
    cost = r @ r
    damping = 1e-3
    for _ in range(iterations):
        jac = np.empty((r.size, p.size))
        for j in range(p.size):
            step = 1e-7 * max(1.0, abs(p[j]))
            shifted = p.copy()
            shifted[j] += step
            jac[:, j] = (residual(shifted) - r) / step
        normal = jac.T @ jac
        gradient = jac.T @ r
        improved = False
        while damping < 1e12:
            delta = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -gradient)
            trial = p + delta
            if np.all(trial > 0):
                r_trial = residual(trial)
                cost_trial = r_trial @ r_trial
                if cost_trial < cost:
                    improved = True
                    break
            damping *= 10
        if not improved:
            break
        change = cost - cost_trial
        p, r, cost = trial, r_trial, cost_trial
        damping = max(damping / 10, 1e-12)
        if change < 1e-14 * max(cost, 1e-30) or np.max(np.abs(delta)) < 1e-12:
            break
    return build(p), math.sqrt(cost / r.size)


# node scaling

def node_peaks(ladder, clock_to_edge, points=20000):
    """Peak |Vj/Vin| over 0..fs/2, refined around each maximum."""
    x = np.linspace(0.0, clock_to_edge / 2, points + 1)
    nodes = node_responses(ladder, x, clock_to_edge)
    step = x[1] - x[0]
    peaks = []
    for index in range(3):
        magnitude = np.abs(nodes[index])
        best = int(np.argmax(magnitude))
        fine = np.linspace(max(0.0, x[best] - step), min(x[-1], x[best] + step), 2001)
        peaks.append(float(max(magnitude[best], np.max(np.abs(node_responses(ladder, fine, clock_to_edge)[index])))))
    return peaks


def scale(ladder, peaks):
    """Divide node j by k_j = peak_j / peak_3, so every branch C_ij gains k_i / k_j."""
    k1, k2 = peaks[0] / peaks[2], peaks[1] / peaks[2]
    L = ladder
    return Ladder(
        cin=L.cin / k1, ct1=L.ct1, c21=L.c21 * k2 / k1, ci1=L.ci1,
        c12=L.c12 * k1 / k2, c32=L.c32 / k2, ci2=L.ci2,
        c23=L.c23 * k2, ct3=L.ct3, ci3=L.ci3,
    ), (k1, k2, 1.0)


# figures

def f3db(ladder, clock_to_edge):
    """Half-power frequency over fedge, first crossing above DC."""
    x = np.linspace(0.0, 4.0, 4001)
    below = np.nonzero(gain_db(ladder, x, clock_to_edge) <= HALF_POWER_DB)[0]
    if below.size == 0:
        raise SynthesisError("the response never falls 3 dB below 4 fedge")
    low, high = x[below[0] - 1], x[below[0]]
    for _ in range(100):
        mid = 0.5 * (low + high)
        if gain_db(ladder, mid, clock_to_edge) > HALF_POWER_DB:
            low = mid
        else:
            high = mid
    return float(0.5 * (low + high))


def figures(ladder, g, clock_to_edge):
    return {
        "f3db_over_fedge": f3db(ladder, clock_to_edge),
        "gain_0p3_fedge_db": float(gain_db(ladder, 0.3, clock_to_edge)),
        "prototype_gain_0p3_fedge_db": float(prototype_gain_db(g, 0.3, clock_to_edge)),
        "atten_4fedge_db": float(-gain_db(ladder, 4.0, clock_to_edge)),
        "dc_gain_db": float(gain_db(ladder, 0.0, clock_to_edge)),
    }


# MIM units

def on_grid(value_um):
    return round(round(value_um / GRID_UM) * GRID_UM, 3)


def mim_ff(w_um, l_um):
    return MIM_FF_PER_UM2 * (w_um + MIM_DW_UM) * (l_um + MIM_DW_UM)


def mim_kit_ff(w_um, l_um):
    wc, lc = w_um + KIT_DW_UM, l_um + KIT_DW_UM
    return KIT_AREA_FF_PER_UM2 * wc * lc + KIT_PERIM_FF_PER_UM * 2 * (wc + lc)


def perimeter_to_area(w_um, l_um):
    w, l = w_um + MIM_DW_UM, l_um + MIM_DW_UM
    return 2 * (w + l) / (w * l)


def smallest_branch(values):
    name = min(values, key=lambda key: values[key])
    return name, values[name]


def unit_side(unit_ff):
    return on_grid(math.sqrt(unit_ff / MIM_FF_PER_UM2) - MIM_DW_UM)


def matched_rectangle(units, side_um):
    """W and L of a rectangle of `units` units with the unit square's perimeter-to-area ratio."""
    s = side_um + MIM_DW_UM
    short = s * (units - math.sqrt(units * (units - 1)))
    short_um = on_grid(short - MIM_DW_UM)
    long_um = on_grid(units * s * s / (short_um + MIM_DW_UM) - MIM_DW_UM)
    return short_um, long_um


def split_units(units):
    """Whole units and the size of the one fractional capacitor (0 if none)."""
    whole = math.floor(units)
    fraction = units - whole
    if fraction <= FRACTION_MIN:
        return whole, 0.0
    if fraction >= 1 - FRACTION_MIN:
        return whole + 1, 0.0
    return whole - 1, 1 + fraction


def realise(ladder, base_ff=150.0):
    values = {name: value * base_ff for name, value in ladder.as_dict().items()}
    smallest_name, unit_target_ff = smallest_branch(values)
    side = unit_side(unit_target_ff)
    unit_ff = mim_ff(side, side)
    capacitors = {}
    for name in BRANCHES:
        units = values[name] / unit_target_ff
        whole, fraction = split_units(units)
        instances = [(side, side)] * whole
        rectangle = None
        if fraction:
            w, l = matched_rectangle(fraction, side)
            instances.append((w, l))
            rectangle = {
                "units": fraction, "w_um": w, "l_um": l, "ff": mim_ff(w, l),
                "perimeter_to_area_error": perimeter_to_area(w, l) / perimeter_to_area(side, side) - 1,
            }
        capacitors[name] = {
            "target_ff": values[name],
            "units": units,
            "whole_units": whole,
            "fractional": rectangle,
            "instances": [{"w_um": w, "l_um": l} for w, l in instances],
            "realised_ff": sum(mim_ff(w, l) for w, l in instances),
            "kit_typical_ff": sum(mim_kit_ff(w, l) for w, l in instances),
        }
    unit = {"target_ff": unit_target_ff, "side_um": side, "ff": unit_ff, "smallest_branch": smallest_name}
    return unit, capacitors


def realised_ladder(capacitors, key="realised_ff", base_ff=150.0):
    return Ladder(**{name: capacitors[name][key] / base_ff for name in BRANCHES})


# whole flow

def synthesise(order=3, ripple_db=0.1, clock_to_edge=37.65, kind=None, base_ff=150.0):
    ripple_db = check_ripple(ripple_db)
    kind = resolve_kind(kind, ripple_db)
    order = check_order(order, kind)
    clock_to_edge = check_clock_to_edge(clock_to_edge)
    if order != 3:
        raise SynthesisError(f"the ladder circuit has three integrators, so order {order} cannot be built")
    g = prototype(order, ripple_db, kind)

    start = ldi_ladder(g, clock_to_edge)
    fitted, fit_rms_db = fit(g, clock_to_edge, start)
    peaks_before = node_peaks(fitted, clock_to_edge)
    scaled, k = scale(fitted, peaks_before)
    peaks_after = node_peaks(scaled, clock_to_edge)
    unit, capacitors = realise(scaled, base_ff)
    built = realised_ladder(capacitors, base_ff=base_ff)
    kit = realised_ladder(capacitors, "kit_typical_ff", base_ff)

    omega_3db = prototype_3db(g)
    result = {
        "generator": "magpie.synth",
        "kind": kind,
        "order": order,
        "ripple_db": ripple_db,
        "clock_to_edge": clock_to_edge,
        "prototype": {"g": g, "omega_3db": omega_3db},
        "ldi_ratios": ldi_ratios(g, clock_to_edge),
        "ldi": start.as_dict(),
        "fitted": fitted.as_dict(),
        "fit_rms_db": fit_rms_db,
        "node_peaks_unscaled": peaks_before,
        "node_scale": list(k),
        "node_peaks": peaks_after,
        "ratios": scaled.as_dict(),
        "base_ff": base_ff,
        "unit": unit,
        "capacitors": capacitors,
        "design": figures(scaled, g, clock_to_edge),
        "realised": figures(built, g, clock_to_edge),
        "kit_typical": figures(kit, g, clock_to_edge),
    }
    check_realised(result)
    return result


def check_realised(result):
    realised = result["realised"]
    target = result["prototype"]["omega_3db"]
    error = realised["f3db_over_fedge"] / target - 1
    if abs(error) > 0.005:
        raise SynthesisError(
            f"realised -3 dB point {realised['f3db_over_fedge']:.4f} fedge is {100 * error:+.2f}% "
            f"from {target:.4f} fedge (limit 0.5%)")
    offset = realised["gain_0p3_fedge_db"] - realised["prototype_gain_0p3_fedge_db"]
    if abs(offset) > 0.05:
        raise SynthesisError(f"realised gain at 0.3 fedge is {offset:+.3f} dB from the prototype (limit 0.05 dB)")


# outputs

def arrays_spice(result, command):
    lines = [f"* Generated by magpie.synth ({command}), do not edit",
             "* MIM arrays of the ladder, top = c0 (virtual-ground side), bot = c1", ""]
    for name in BRANCHES:
        lines.append(f".subckt carr_{name} top bot")
        for index, unit in enumerate(result["capacitors"][name]["instances"], start=1):
            lines.append(f"xu{index} top bot sky130_fd_pr__cap_mim_m3_1 w={unit['w_um']:.3f} l={unit['l_um']:.3f}")
        lines.append(".ends")
        lines.append("")
    return "\n".join(lines)


def table(result):
    rows = [f"{result['kind']} order {result['order']}, ripple {result['ripple_db']:g} dB, "
            f"fs/fedge {result['clock_to_edge']:g}",
            "g = " + ", ".join(f"{value:.4f}" for value in result["prototype"]["g"]),
            f"unit {result['unit']['ff']:.2f} fF, side {result['unit']['side_um']:.3f} um",
            "",
            f"{'branch':<7}{'ratio':>8}{'fF':>9}{'units':>8}{'inst':>6}{'built fF':>10}  fraction W x L (um)"]
    for name in BRANCHES:
        cap = result["capacitors"][name]
        fraction = cap["fractional"]
        extra = f"{fraction['w_um']:.3f} x {fraction['l_um']:.3f}" if fraction else "-"
        rows.append(f"{name:<7}{result['ratios'][name]:>8.4f}{cap['target_ff']:>9.2f}{cap['units']:>8.3f}"
                    f"{len(cap['instances']):>6d}{cap['realised_ff']:>10.2f}  {extra}")
    rows.append("")
    for label in ("design", "realised", "kit_typical"):
        data = result[label]
        rows.append(f"{label:<12} f3dB {data['f3db_over_fedge']:.4f} fedge, "
                    f"0.3 fedge {data['gain_0p3_fedge_db']:+.4f} dB "
                    f"(prototype {data['prototype_gain_0p3_fedge_db']:+.4f}), "
                    f"4 fedge {-data['atten_4fedge_db']:+.2f} dB")
    rows.append("node peaks " + ", ".join(f"{value:.4f}" for value in result["node_peaks"]))
    return "\n".join(rows)


def parse_number(text, kind):
    try:
        return kind(text)
    except ValueError:
        return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m magpie.synth", description=__doc__.splitlines()[0])
    parser.add_argument("--order", default="3")
    parser.add_argument("--ripple-db", default=None)
    parser.add_argument("--kind", choices=("chebyshev", "butterworth"), default=None)
    parser.add_argument("--clock-to-edge", default="37.65")
    parser.add_argument("--base-ff", type=float, default=150.0)
    parser.add_argument("--out-dir", default="build/ladder")
    args = parser.parse_args(argv)

    try:
        if args.ripple_db is None:
            ripple = 0.0 if args.kind == "butterworth" else 0.1
        else:
            ripple = parse_number(args.ripple_db, float)
        result = synthesise(parse_number(args.order, int), ripple, parse_number(args.clock_to_edge, float),
                            args.kind, args.base_ff)
    except ValueError as error:
        print(f"magpie.synth: {error}", file=sys.stderr)
        return 1

    out = pathlib.Path(args.out_dir)
    out.mkdir(parents=True, exist_ok=True)
    command = "python3 -m magpie.synth " + " ".join(sys.argv[1:] if argv is None else argv)
    (out / "ladder.json").write_text(json.dumps(result, indent=2) + "\n")
    (out / "arrays.spice").write_text(arrays_spice(result, command.strip()))
    print(table(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
