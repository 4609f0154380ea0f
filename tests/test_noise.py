import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import noise  # noqa: E402

CHARGE = 1.602176634e-19
FREQUENCY = np.geomspace(1e3, 1e10, 141)


# INTEGRALS

def test_band_power_white_and_flicker():
    white = np.full(FREQUENCY.shape, 4e-14)
    assert noise.band_power(FREQUENCY, white, 1e3, 1e6) == pytest.approx(4e-14 * (1e6 - 1e3), rel=1e-9)
    flicker = 1e-12 * 1e3 / FREQUENCY
    assert noise.band_power(FREQUENCY, flicker, 1e4, 1e7) == pytest.approx(1e-12 * 1e3 * np.log(1e3), rel=1e-9)
    # a band that lies between two points of the table
    assert noise.band_power(FREQUENCY, white, 1.05e3, 1.1e3) == pytest.approx(4e-14 * 0.05e3, rel=1e-9)


def test_band_power_outside_the_table_fails():
    with pytest.raises(ValueError):
        noise.band_power(FREQUENCY, np.ones(FREQUENCY.shape), 1e2, 1e6)
    with pytest.raises(ValueError):
        noise.band_power(FREQUENCY, np.ones(FREQUENCY.shape), 1e3, 1e11)


def test_charge_of_white_current_is_half_its_density_times_the_window():
    density = np.full(FREQUENCY.shape, 2 * CHARGE * 86e-9)
    for duration in (0.6e-6, 1.8e-6):
        charge = noise.charge_power(FREQUENCY, density, duration, 1e3, 1e10)
        assert charge == pytest.approx(density[0] * duration / 2, rel=0.01)


def test_weighted_power_difference_and_sum():
    band = 1e8 - 1e3
    grid = np.geomspace(1e3, 1e8, 101)
    white = np.full(grid.shape, 1e-16)
    # x(t) - x(t - 1 us) of white noise has twice the power of x; the same instant twice has none
    difference = noise.weighted_power(grid, white, [(1.0, 0.0), (-1.0, 1e-6)], 1e3, 1e8)
    assert difference == pytest.approx(2e-16 * band, rel=0.01)
    assert noise.weighted_power(grid, white, [(1.0, 0.0), (-1.0, 0.0)], 1e3, 1e8) == pytest.approx(0.0, abs=1e-30)
    assert noise.weighted_power(grid, white, [(1.0, 0.0), (1.0, 0.0)], 1e3, 1e8) == pytest.approx(4e-16 * band, rel=1e-3)


def test_weighted_power_takes_gains_on_the_frequencies():
    grid = np.geomspace(1e3, 1e8, 101)
    white = np.full(grid.shape, 1e-16)
    gain = np.full(grid.shape, 0.5 + 0.0j)
    assert noise.weighted_power(grid, white, [(gain, 0.0)], 1e3, 1e8) == pytest.approx(0.25e-16 * (1e8 - 1e3), rel=1e-3)


# TABLES

def write_table(path, names, scale, *columns):
    rows = np.column_stack([scale, *columns])
    path.write_text(" " + " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows) + "\n")


def test_read_table_real_and_complex(tmp_path):
    write_table(tmp_path / "real.dat", ["frequency", "onoise_spectrum"], FREQUENCY, np.full(FREQUENCY.shape, 2e-8))
    frequency, power = noise.read_spectrum(tmp_path / "real.dat")
    assert np.allclose(frequency, FREQUENCY) and np.allclose(power, 4e-16)
    write_table(tmp_path / "complex.dat", ["frequency", "v(a)", "v(a)"], FREQUENCY, np.ones(141), -np.ones(141))
    _, (value,) = noise.read_table(tmp_path / "complex.dat", ["v(a)"])
    assert np.allclose(value, 1 - 1j)


@pytest.mark.parametrize("text", ["", " frequency onoise_spectrum\n", " frequency onoise_spectrum\n 1e3 2e-8\n 2e3 x\n",
                                  " frequency onoise_spectrum\n 1e3 2e-8\n 2e3 nan\n",
                                  " frequency onoise_spectrum\n 2e3 2e-8\n 1e3 2e-8\n",
                                  " frequency inoise_spectrum\n 1e3 2e-8\n 2e3 2e-8\n"])
def test_read_table_rejects_garbled(tmp_path, text):
    (tmp_path / "bad.dat").write_text(text)
    with pytest.raises(ValueError):
        noise.read_spectrum(tmp_path / "bad.dat")


def test_read_table_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        noise.read_spectrum(tmp_path / "absent.dat")


# WHOLE ESTIMATE

def run_folder(folder, unit_na=6.25, vcm_density=0.0):
    """The tables of bench/noise.sp for a neuron whose only noise is the units' shot noise (and,
    if given, a white VCM noise that reaches the sampled node and VREF alike)."""
    ones = np.ones(FREQUENCY.shape)
    quiet = np.full(FREQUENCY.shape, 1e-15)
    write_table(folder / "gain_int.dat", ["frequency", "v(vint,vcm)", "v(vint,vcm)"], FREQUENCY, 3.5 * ones, 0 * ones)
    write_table(folder / "vcm_paths.dat", ["frequency", "v(vcm)", "v(vcm)", "v(xvpc.vc)", "v(xvpc.vc)", "v(vref)", "v(vref)"],
                FREQUENCY, ones, 0 * ones, ones, 0 * ones, ones, 0 * ones)
    write_table(folder / "noise_vc.dat", ["frequency", "onoise_spectrum"], FREQUENCY, np.maximum(quiet, vcm_density))
    write_table(folder / "noise_vcm.dat", ["frequency", "onoise_spectrum"], FREQUENCY, np.maximum(quiet, vcm_density))
    for name in ("noise_reset_sum", "noise_reset_cint", "noise_cmp"):
        write_table(folder / f"{name}.dat", ["frequency", "onoise_spectrum"], FREQUENCY, quiet)
    write_table(folder / "gain_cmp.dat", ["frequency", "v(xvpcb.nx)", "v(xvpcb.nx)"], FREQUENCY,
                40 / np.sqrt(1 + (FREQUENCY / 1e6) ** 2), 0 * ones)
    shot = np.sqrt(2 * CHARGE * unit_na * 1e-9) * 1e6
    write_table(folder / "noise_unit.dat", ["frequency", "onoise_spectrum"], FREQUENCY, np.full(FREQUENCY.shape, shot))
    (folder / "op_unit.dat").write_text(f" vdd i(vus)\n 1.2 {-unit_na * 1e-9:.6e}\n")


def test_estimate_of_shot_noise_alone(tmp_path):
    run_folder(tmp_path)
    figures = noise.estimate(tmp_path, 27)
    iu = 6.25e-9
    midscale = np.sqrt(13.75 * 2 * CHARGE * iu * 1.8e-6 / 2) / 1e-12 / 0.25e6
    discharge = np.sqrt(44 * 2 * CHARGE * iu * 0.6e-6 / 2) / (44 * iu)
    assert figures["midscale_ns"] == pytest.approx(midscale * 1e9, rel=0.01)
    assert figures["discharge_ns"] == pytest.approx(discharge * 1e9, rel=0.01)
    assert figures["jitter_ns"] == pytest.approx(np.hypot(midscale, discharge) * 1e9, rel=0.01)
    assert figures["noise_gain"] == pytest.approx(3.5)
    assert figures["comparator_bandwidth_mhz"] == pytest.approx(1.0, rel=0.01)
    assert figures["unit_shot_ratio"] == pytest.approx(1.0, rel=1e-3)
    assert figures["ktc_uv"] == pytest.approx(61.4, rel=0.01)


def test_estimate_vcm_noise_counts_by_its_timing(tmp_path):
    # with gains of 1 to both inputs and no residual, VCM's noise enters as the difference over
    # the 0.6 us from the sample to the comparator's trip: twice its power, none on the node alone
    density = 1e-7 / (1 + (FREQUENCY / 1e7) ** 2)
    run_folder(tmp_path, vcm_density=density)
    figures = noise.estimate(tmp_path, 27)
    power = noise.band_power(FREQUENCY, density ** 2, 1e3, 1e10)
    assert figures["vcm_uv"] == pytest.approx(np.sqrt(2 * power) * 1e6, rel=0.02)
    assert figures["sampled_uv"] < 1e-3


def test_estimate_fails_on_a_missing_table(tmp_path):
    run_folder(tmp_path)
    (tmp_path / "noise_cmp.dat").unlink()
    with pytest.raises(OSError):
        noise.estimate(tmp_path, 27)


def test_estimate_fails_on_a_current_that_is_not_a_unit(tmp_path):
    run_folder(tmp_path, unit_na=200)
    with pytest.raises(ValueError):
        noise.estimate(tmp_path, 27)
