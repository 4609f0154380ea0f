"""PY width jitter at typical, estimated from the spectra that bench/noise.sp writes: python3 bench/noise.py
(as the post of the noise bench in bench/datasheet.toml, in $SIGNOFF_DIR)."""

import os
import sys
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23

# DESIGN VALUES
SLOPE_V_PER_S = 0.25e-3 / 1e-9   # s, 0.25 mV/ns on the sampled node
CINT_F = 1.0e-12                 # integrating capacitor
CDC_F = 1.1e-12                  # sampled node with the comparator's input and wiring
MID_UNITS = 13.75                # mid-scale sink, in units (lusmac_integrator)
DISCHARGE_UNITS = 44             # I_D, in units (lusmac_vpc)
FULL_CODE_UNITS = 15             # largest positive code, for the weights' own noise

# CYCLE TIMES
INTEGRATE_S = 1.8e-6             # PHI1 high: the mid-scale sink runs onto Cint
RESET_TO_SAMPLE_S = 1.9e-6       # reset opens at PHI2 falling, the sample is taken at PHI1 falling
SAMPLE_TO_TRIP_S = 0.6e-6        # 100 ns head start plus a mid-scale PY of 500 ns
FULL_TX_S = 1.0e-6

# BAND
LOW_HZ = 1e3
# the reset-to-sample interval's corner, 1 / (2 pi 1.9 us). The reset cancels part of the noise
# below it, and the main figure counts that noise in full; the second figure leaves it out
CORNER_HZ = 1 / (2 * np.pi * RESET_TO_SAMPLE_S)
HIGH_HZ = 1e10
GRID_POINTS = 200_000


# READING

def read_table(path, names, least=2):
    """An ngspice wrdata table written with wr_vecnames and wr_singlescale: returns the scale and
    the listed vectors, complex where the table gives real and imaginary columns."""
    path = Path(path)
    lines = path.read_text().splitlines()
    if len(lines) < 1 + least:
        raise ValueError(f"{path}: {len(lines)} lines, expected a header and at least {least} rows")
    header = lines[0].split()
    try:
        table = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: garbled table: {error}") from None
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: NaN or infinite values")
    scale = table[:, 0]
    if np.any(scale <= 0) or np.any(np.diff(scale) <= 0):
        raise ValueError(f"{path}: the scale is not positive and increasing")
    columns = table.shape[1] - 1
    if header[1:] == list(names) and columns == len(names):
        return scale, [table[:, 1 + index] for index in range(len(names))]
    # complex vectors are written as real and imaginary columns under the same name
    if header[1:] == [name for name in names for _ in (0, 1)] and columns == 2 * len(names):
        return scale, [table[:, 1 + 2 * index] + 1j * table[:, 2 + 2 * index] for index in range(len(names))]
    if header[1:] not in (list(names), [name for name in names for _ in (0, 1)]):
        raise ValueError(f"{path}: vectors {header[1:]}, expected {list(names)}")
    raise ValueError(f"{path}: {columns} value columns for {len(names)} vectors")


def read_spectrum(path):
    """An output noise spectrum (V/sqrt(Hz)) as frequency and power density (V^2/Hz)."""
    frequency, (density,) = read_table(path, ["onoise_spectrum"])
    if np.any(density < 0):
        raise ValueError(f"{path}: negative noise density")
    return frequency, density ** 2


# INTEGRALS

def band_power(frequency, power, low, high):
    """Integral of a power density from low to high, taken as a power law between points."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(power, dtype=float)
    if not frequency[0] * (1 - 1e-9) <= low < high <= frequency[-1] * (1 + 1e-9):
        raise ValueError(f"band {low:g} .. {high:g} Hz lies outside the data {frequency[0]:g} .. {frequency[-1]:g} Hz")
    grid = np.unique(np.concatenate(([low, high], frequency[(frequency > low) & (frequency < high)])))
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(power, 1e-300))))
    f1, f2, p1, p2 = grid[:-1], grid[1:], values[:-1], values[1:]
    exponent = np.log(p2 / p1) / np.log(f2 / f1)
    with np.errstate(divide="ignore", invalid="ignore"):
        piece = np.where(np.abs(exponent + 1) < 1e-9, p1 * f1 * np.log(f2 / f1),
                         p1 * f1 / (exponent + 1) * ((f2 / f1) ** (exponent + 1) - 1))
    return float(np.sum(piece))


def _grid(frequency, low, high):
    if not frequency[0] * (1 - 1e-9) <= low < high <= frequency[-1] * (1 + 1e-9):
        raise ValueError(f"band {low:g} .. {high:g} Hz lies outside the data {frequency[0]:g} .. {frequency[-1]:g} Hz")
    return np.geomspace(low, high, GRID_POINTS)


def _on_grid(frequency, values, grid):
    """Power densities log-log, transfers real and imaginary part against log f."""
    values = np.asarray(values)
    if np.iscomplexobj(values):
        return (np.interp(np.log(grid), np.log(frequency), values.real)
                + 1j * np.interp(np.log(grid), np.log(frequency), values.imag))
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(values, 1e-300))))


def weighted_power(frequency, power, terms, low, high):
    """Variance of sum_k g_k x(t - tau_k) for a stationary x of the given power density:
    the integral of power x |sum_k g_k(f) exp(-j 2 pi f tau_k)|^2. Each term is (gain, tau), the
    gain a number or an array on the frequencies."""
    frequency = np.asarray(frequency, dtype=float)
    grid = _grid(frequency, low, high)
    total = np.zeros(grid.shape, dtype=complex)
    for gain, delay in terms:
        gain = _on_grid(frequency, np.broadcast_to(gain, frequency.shape).astype(complex), grid) if np.ndim(gain) else gain
        total += gain * np.exp(-2j * np.pi * grid * delay)
    return float(np.trapezoid(_on_grid(frequency, power, grid) * np.abs(total) ** 2, grid))


def charge_power(frequency, current_power, duration, low, high):
    """Variance of the charge that a noise current leaves in a window of the given duration:
    the integral of S_i(f) sin^2(pi f T) / (pi f)^2, which is S_i T / 2 for white noise."""
    frequency = np.asarray(frequency, dtype=float)
    grid = _grid(frequency, low, high)
    window = (np.sin(np.pi * grid * duration) / (np.pi * grid)) ** 2
    return float(np.trapezoid(_on_grid(frequency, current_power, grid) * window, grid))


# ESTIMATE

def estimate(folder, temperature_c):
    folder = Path(folder)
    rms = np.sqrt

    # integrator noise gain and the VCM paths
    frequency, (gain_int,) = read_table(folder / "gain_int.dat", ["v(vint,vcm)"])
    noise_gain = float(abs(gain_int[0]))
    paths_f, (vcm, vc, vref) = read_table(folder / "vcm_paths.dat", ["v(vcm)", "v(xvpc.vc)", "v(vref)"])
    to_vc, to_vref = vc / vcm, vref / vcm
    # what VCM leaves on the sampled node against VREF; the reset takes it out again at low frequency
    gamma = float((to_vc[0] - to_vref[0]).real)

    # sampled node, with VCM's own share taken out (counted below with its timing)
    vc_f, vc_power = read_spectrum(folder / "noise_vc.dat")
    vcm_f, vcm_power = read_spectrum(folder / "noise_vcm.dat")
    if not (np.array_equal(vc_f, vcm_f) and np.array_equal(vc_f, paths_f)):
        raise ValueError("the noise and transfer tables have different frequencies")
    own_power = np.maximum(vc_power - np.abs(to_vc) ** 2 * vcm_power, 0.0)

    # the reset's release leaves the OTA's noise on the compensation capacitor and the switch's on Cint
    sum_f, sum_power = read_spectrum(folder / "noise_reset_sum.dat")
    cint_f, cint_power = read_spectrum(folder / "noise_reset_cint.dat")

    # comparator, referred to its input by the gain at the lowest frequency
    cmp_f, cmp_power = read_spectrum(folder / "noise_cmp.dat")
    gain_f, (gain_cmp,) = read_table(folder / "gain_cmp.dat", ["v(xvpcb.nx)"])
    cmp_gain = float(abs(gain_cmp[0]))
    below = np.nonzero(np.abs(gain_cmp) < cmp_gain / np.sqrt(2))[0]
    if below.size == 0:
        raise ValueError("the comparator's gain does not fall by 3 dB within the table")
    high, low = below[0] - 1, below[0]
    magnitude = np.log(np.abs(gain_cmp) / (cmp_gain / np.sqrt(2)))
    corner = float(np.exp(np.log(gain_f[high]) + magnitude[high] / (magnitude[high] - magnitude[low])
                          * (np.log(gain_f[low]) - np.log(gain_f[high]))))

    # one unit's sink, measured across a noiseless 1 Mohm
    unit_f, unit_voltage_power = read_spectrum(folder / "noise_unit.dat")
    unit_power = unit_voltage_power / 1e6 ** 2
    _, (unit_current,) = read_table(folder / "op_unit.dat", ["i(vus)"], least=1)
    iu = float(abs(unit_current[0]))
    if not 1e-9 < iu < 50e-9:
        raise ValueError(f"unit current {iu:g} A is not a unit's")

    def voltage_terms(low):
        return {
            "sampled": band_power(vc_f, own_power, low, HIGH_HZ),
            "reset": (noise_gain - 1) ** 2 * band_power(sum_f, sum_power, low, HIGH_HZ) + band_power(cint_f, cint_power, low, HIGH_HZ),
            "vcm": weighted_power(vcm_f, vcm_power, [(to_vc, 0.0), (-gamma, RESET_TO_SAMPLE_S), (-to_vref, -SAMPLE_TO_TRIP_S)], LOW_HZ, HIGH_HZ),
            "comparator": band_power(cmp_f, cmp_power, low, HIGH_HZ) / cmp_gain ** 2,
        }

    mid_charge = charge_power(unit_f, MID_UNITS * unit_power, INTEGRATE_S, LOW_HZ, HIGH_HZ)
    discharge_charge = charge_power(unit_f, DISCHARGE_UNITS * unit_power, SAMPLE_TO_TRIP_S, LOW_HZ, HIGH_HZ)
    weights_charge = charge_power(unit_f, FULL_CODE_UNITS * unit_power, FULL_TX_S, LOW_HZ, HIGH_HZ)
    time_terms = {
        "midscale": rms(mid_charge) / CINT_F / SLOPE_V_PER_S,
        "discharge": rms(discharge_charge) / (DISCHARGE_UNITS * iu),
    }

    figures = {"noise_gain": noise_gain, "vcm_residual": gamma, "comparator_gain": cmp_gain,
               "comparator_bandwidth_mhz": corner / 1e6, "iu_na": iu * 1e9,
               "unit_shot_ratio": float(np.sqrt(np.interp(1e5, unit_f, unit_power) / (2 * 1.602176634e-19 * iu)))}
    for band, low in (("", LOW_HZ), ("_above_corner", CORNER_HZ)):
        terms = voltage_terms(low)
        if not band:
            for name, power in terms.items():
                figures[f"{name}_uv"] = rms(power) * 1e6
                figures[f"{name}_ns"] = rms(power) / SLOPE_V_PER_S * 1e9
            for name, seconds in time_terms.items():
                figures[f"{name}_ns"] = seconds * 1e9
        total = sum(terms.values()) / SLOPE_V_PER_S ** 2 + sum(value ** 2 for value in time_terms.values())
        figures[f"jitter{band}_ns"] = rms(total) * 1e9
    figures["weights_full_code_ns"] = rms(weights_charge) / CINT_F / SLOPE_V_PER_S * 1e9
    figures["ktc_uv"] = rms(BOLTZMANN * (temperature_c + 273.15) / CDC_F) * 1e6
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    temperature = os.environ.get("SIGNOFF_TEMP")
    if not folder or not temperature:
        raise KeyError("SIGNOFF_DIR and SIGNOFF_TEMP must be set")
    figures = estimate(folder, float(temperature))
    print("PY width jitter, an estimate from .noise at fixed operating points (bench/noise.sp); "
          f"band {LOW_HZ:g} Hz to {HIGH_HZ:g} Hz, s = {SLOPE_V_PER_S * 1e-6:g} mV/ns")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"noise.py failed: {error}")
