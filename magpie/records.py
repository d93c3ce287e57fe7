"""Long records on the ladder model at one parameter set: sweeps, a 1 kHz spectrum and sampled noise."""

import argparse
import hashlib
import json
import math
import pathlib
import sys

import numpy as np

from magpie import measure, model, noise, synth

ROOT = pathlib.Path(__file__).resolve().parents[1]
SWEEP_RANGE = (0.05, 10.0)
SWEEP_POINTS = 100
RIPPLE_POINTS = 191
SETTLE_DECADES = 7
TONE_HZ = 1e3
TONE_PEAK_V = 0.4
SPECTRUM_SAMPLES = 1 << 16
NOISE_SAMPLES = 1 << 16
HARMONICS = 10


# model runs

def load_params(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise model.ModelError(f"{path}: no such parameter file")
    params = json.loads(path.read_text())
    missing = [name.upper() for name in model.CAPACITORS if name.upper() not in params]
    if missing:
        raise model.ModelError(f"{path} holds no {', '.join(missing)}")
    bad = [key for key, value in params.items() if not isinstance(value, (int, float)) or not math.isfinite(value)]
    if bad:
        raise model.ModelError(f"{path}: {', '.join(bad)} not a finite number")
    return params


def model_binary(params, out_dir):
    """One Verilator build per parameter set and model source, kept in out_dir."""
    sources = [(ROOT / "model/ladder.sv").read_bytes(), (ROOT / "model/driver.cpp").read_bytes()]
    key = hashlib.sha256(json.dumps(params, sort_keys=True).encode() + b"".join(sources)).hexdigest()[:12]
    folder = pathlib.Path(out_dir) / f"model_{key}"
    binary = folder / "model_obj" / "ladder_model"
    if binary.is_file():
        return binary
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "params.json").write_text(json.dumps(params, indent=2) + "\n")
    return model.build(params, folder)


def cycle_matrix(params):
    """State update of (v1, v2, v3) over one clock, in the model's order, with infinite gain."""
    p = params
    hold2 = np.array([[1.0, 0.0, 0.0],
                      [p["C12"] / p["CI2"], 1.0, -p["C32"] / p["CI2"]],
                      [0.0, 0.0, 1.0]])
    hold13 = np.array([[p["CI1"] / (p["CI1"] + p["CT1"]), -p["C21"] / (p["CI1"] + p["CT1"]), 0.0],
                       [0.0, 1.0, 0.0],
                       [0.0, p["C23"] / (p["CI3"] + p["CT3"]), p["CI3"] / (p["CI3"] + p["CT3"])]])
    return hold13 @ hold2


def slowest_decay_cycles(params):
    radius = float(np.max(np.abs(np.linalg.eigvals(cycle_matrix(params)))))
    if not radius < 1:
        raise model.ModelError(f"the ladder does not decay (largest pole radius {radius:.6f})")
    return -1 / math.log(radius)


def settle_cycles(params):
    return math.ceil(SETTLE_DECADES * math.log(10) * slowest_decay_cycles(params))


def gain_db(binary, folder, range_q, freq, skip, count=4096, amp=0.4):
    return model.tone_gain_db(binary, folder, range_q, freq, amp=amp, cycles=skip + count, skip=skip)


def write_csv(path, comment, header, rows):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"# {comment}", header] + [",".join(f"{value:.9g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# spectra

def periodogram(samples, fs):
    """One-sided power spectral density (V2/Hz) with a Hann window, mean removed."""
    samples = np.asarray(samples, dtype=float)
    if samples.size < 16 or not np.all(np.isfinite(samples)):
        raise measure.MeasureError(f"{samples.size} samples, or a non-finite one, for a periodogram")
    window = np.hanning(samples.size)
    spectrum = np.abs(np.fft.rfft((samples - samples.mean()) * window)) ** 2 / (fs * np.sum(window ** 2))
    spectrum[1:] *= 2
    return np.fft.rfftfreq(samples.size, 1 / fs), spectrum


def band_rms(samples, fs, f_band):
    frequency, density = periodogram(samples, fs)
    band = (frequency > 0) & (frequency <= f_band)
    return math.sqrt(float(np.sum(density[band])) * fs / samples.size)


def coherent_bins(samples, fs, f0):
    """Peak amplitude of every bin of an unwindowed record that holds a whole number of periods of f0."""
    samples = np.asarray(samples, dtype=float)
    periods = f0 * samples.size / fs
    if abs(periods - round(periods)) > 1e-9 or round(periods) < 1:
        raise measure.MeasureError(f"{samples.size} samples at {fs:g} Hz hold {periods:.6g} periods of {f0:g} Hz")
    if not np.all(np.isfinite(samples)):
        raise measure.MeasureError("non-finite sample in the record")
    amplitude = 2 * np.abs(np.fft.rfft(samples - samples.mean())) / samples.size
    return np.fft.rfftfreq(samples.size, 1 / fs), amplitude, int(round(periods))


def tone_figures(samples, fs, f0, f_band):
    """THD (harmonics 2 to HARMONICS), SFDR against every other bin, and the rest's rms to f_band."""
    frequency, amplitude, k0 = coherent_bins(samples, fs, f0)
    n = samples.size
    harmonic_bins = [min(h * k0 % n, n - h * k0 % n) for h in range(1, HARMONICS + 1)]
    fundamental = amplitude[k0]
    if fundamental == 0:
        raise measure.MeasureError("no fundamental in the record")
    thd = 100 * math.sqrt(float(np.sum(amplitude[harmonic_bins[1:]] ** 2))) / fundamental
    others = np.delete(amplitude[1:], k0 - 1)
    sfdr = 20 * math.log10(fundamental / float(np.max(others)))
    rest = np.ones(amplitude.size, dtype=bool)
    rest[[0] + harmonic_bins] = False
    rest &= frequency <= f_band
    floor = math.sqrt(float(np.sum(amplitude[rest] ** 2)) / 2)
    return {"thd_pct": thd, "sfdr_db": sfdr, "fundamental_v": fundamental, "floor_uvrms": 1e6 * floor}


# noise sources

def amplifier_charge_variance(frequency, density, c_integrating, c_branches, fs, f_band):
    """White charge once a clock, in (fF V)^2, whose in-band density is the amplifier's band average.

    The summing node's slow noise e moves Ci (1 - 1/z) e + (branches) e into the integrator.
    """
    grid, values = noise.resample(frequency, density, noise.LOW_HZ, f_band)
    theta = 2 * np.pi * grid / fs
    charge_density = np.abs(c_integrating * (1 - np.exp(-1j * theta)) + c_branches) ** 2 * values ** 2
    return fs / 2 * float(np.trapezoid(charge_density, grid)) / (f_band - noise.LOW_HZ)


def charge_sources(params, spectra, temp_c, fs, f_band):
    """Charge variance per clock of each integrator, by part, in (fF V)^2."""
    caps = {name: params[name.upper()] / noise.FEMTO for name in model.CAPACITORS}
    kt = noise.kt_charge_variance(caps, temp_c)
    parts = {}
    for k in (1, 2, 3):
        ci = caps[noise.INTEGRATING[k]]
        branches = sum(caps[name] for name in noise.BRANCHES[k])
        parts[k] = {"kt_over_c": kt[k],
                    "integrate": ci ** 2 * noise.variance_above(*spectra["across"][k], fs / 2),
                    "sampling": 0.0,
                    "amplifier": amplifier_charge_variance(*spectra["amplifier"][k], ci, branches, fs, f_band)}
        if k in noise.SAMPLING:
            sampling = caps[noise.SAMPLING[k]] ** 2 * noise.variance_above(*spectra["sampling"][k], fs / 2)
            parts[k]["sampling"] = sampling
    return caps, parts


# records

def provenance(args, name):
    return f"made by python3 -m magpie.records {name} from {args.params}"


def sweep(args):
    params = load_params(args.params)
    out_dir = pathlib.Path(args.out_dir)
    binary = model_binary(params, out_dir)
    folder = binary.parent.parent
    skip = settle_cycles(params)
    results = [("slowest_decay_cycles", slowest_decay_cycles(params)), ("skip_cycles", skip)]
    for range_q, name in model.RANGE_NAMES.items():
        fedge = model.FEDGE_HZ[range_q]
        rows = []
        for freq in np.geomspace(*SWEEP_RANGE, SWEEP_POINTS) * fedge:
            periods = math.ceil(4 * model.FCLK_HZ[range_q] / freq)
            rows.append((freq, gain_db(binary, folder, range_q, freq, skip, max(4096, periods))))
        write_csv(out_dir / f"sweep_{name}.csv", provenance(args, "sweep"), "freq_hz,gain_db", rows)

        passband = [gain_db(binary, folder, range_q, x * fedge, skip)
                    for x in np.linspace(SWEEP_RANGE[0], 1.0, RIPPLE_POINTS)]
        results += [(f"ripple_{name}_db", max(passband) - min(passband)),
                    (f"gain_0p3_{name}_db", gain_db(binary, folder, range_q, 0.3 * fedge, skip)),
                    (f"f3db_{name}_khz", 1e-3 * model.f3db_hz(binary, folder, range_q)),
                    (f"atten_2x_{name}_db", -gain_db(binary, folder, range_q, 2 * fedge, skip)),
                    (f"atten_4x_{name}_db", -gain_db(binary, folder, range_q, 4 * fedge, skip))]
    return results


def noisy_params(params, args, seed):
    fs = model.FCLK_HZ[0]
    _, parts = charge_sources(params, noise.read_spectra(args.noise_dir), args.temp_c, fs, model.FEDGE_HZ[0])
    noisy = dict(params, SEED=seed)
    for k in (1, 2, 3):
        noisy[f"NOISE_Q{k}"] = math.sqrt(sum(parts[k].values())) * noise.FEMTO
    return noisy


def spectrum(args):
    params = load_params(args.params)
    out_dir = pathlib.Path(args.out_dir)
    fs, f_band = model.FCLK_HZ[0], model.FEDGE_HZ[0]
    skip = settle_cycles(params)
    results = []
    for label, parameter_set in (("quiet", params), ("noisy", noisy_params(params, args, args.seeds[0]))):
        binary = model_binary(parameter_set, out_dir)
        folder = binary.parent.parent
        amp = TONE_PEAK_V / 10 ** (gain_db(binary, folder, 0, TONE_HZ, skip) / 20)
        vout = model.run_tone(binary, folder, 0, TONE_HZ, amp, skip + SPECTRUM_SAMPLES)[skip:]
        figures = tone_figures(vout, fs, TONE_HZ, f_band)
        frequency, amplitude, _ = coherent_bins(vout, fs, TONE_HZ)
        rows = zip(frequency, 20 * np.log10(np.maximum(amplitude / math.sqrt(2), 1e-20)))
        suffix = "" if label == "noisy" else "_quiet"
        comment = (f"{provenance(args, 'spectrum')}, {label}, dB relative to 1 V rms per bin, "
                   f"{SPECTRUM_SAMPLES} samples at {fs:g} Hz holding exactly {TONE_HZ * SPECTRUM_SAMPLES / fs:g} "
                   f"periods, no window, mean removed")
        write_csv(out_dir / f"spectrum_1k{suffix}.csv", comment, "freq_hz,dbv", rows)
        results += [(f"{key}_{label}", value) for key, value in figures.items()]
    return results


def noise_record(args):
    params = load_params(args.params)
    out_dir = pathlib.Path(args.out_dir)
    fs, f_band = model.FCLK_HZ[0], model.FEDGE_HZ[0]
    spectra = noise.read_spectra(args.noise_dir)
    caps, parts = charge_sources(params, spectra, args.temp_c, fs, f_band)
    skip = settle_cycles(params)
    results = [(f"q{k}_{part}_ac", 1e3 * math.sqrt(value)) for k in (1, 2, 3) for part, value in parts[k].items()]

    ladder = synth.Ladder(**caps)
    gains = noise.inband_gain(ladder, fs / f_band, 1.0)
    expected = sum(sum(parts[k].values()) * gains[k - 1] for k in (1, 2, 3))
    results.append(("charge_gain_uvrms", noise.uvrms(expected)))

    seeds = []
    for seed in args.seeds:
        binary = model_binary(noisy_params(params, args, seed), out_dir)
        vout = model.run_tone(binary, binary.parent.parent, 0, TONE_HZ, 0.0, skip + NOISE_SAMPLES)
        seeds.append(1e6 * band_rms(vout[skip:], fs, f_band))
        results.append((f"model_seed{seed}_uvrms", seeds[-1]))
    results.append(("model_mean_uvrms", math.sqrt(float(np.mean(np.square(seeds))))))
    return results


def main(argv=None):
    top = argparse.ArgumentParser(prog="python3 -m magpie.records", description=__doc__)
    commands = top.add_subparsers(dest="command", required=True)
    for name, run in (("sweep", sweep), ("spectrum", spectrum), ("noise", noise_record)):
        parser = commands.add_parser(name)
        parser.add_argument("--params", required=True, help="model_params.json of a model bench run")
        parser.add_argument("--out-dir", default="build/records")
        if name != "sweep":
            parser.add_argument("--noise-dir", required=True, help="run folder of the noise bench")
            parser.add_argument("--temp-c", type=float, required=True, help="temperature of that run")
            parser.add_argument("--seeds", type=int, nargs="+", default=[1])
        parser.set_defaults(run=run)
    args = top.parse_args(argv)

    try:
        results = args.run(args)
    except (model.ModelError, measure.MeasureError, OSError, ValueError, KeyError) as error:
        print(f"magpie.records: {error}", file=sys.stderr)
        return 1
    bad = [name for name, value in results if not math.isfinite(value)]
    if bad:
        print(f"magpie.records: {', '.join(bad)} not finite", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
