"""Noise estimate arithmetic on spectra and values with known answers."""

import math

import numpy as np
import pytest

from glevo import MeasureError, noise_bench


def test_white_density_over_a_band():
    frequency = np.linspace(0, 1e9, 11)
    density = np.full(frequency.size, 10e-9)
    assert noise_bench.integrate_density(frequency, density) == pytest.approx(10e-9 * math.sqrt(1e9), rel=1e-12)


def test_single_pole_on_a_log_grid():
    # a first-order low-pass integrates to d^2 x pi/2 x fc
    corner = 2e9
    frequency = np.logspace(3, 13, 401)
    density = 20e-9 / np.sqrt(1 + (frequency / corner) ** 2)
    expected = 20e-9 * math.sqrt(math.pi / 2 * corner)
    assert noise_bench.integrate_density(frequency, density) == pytest.approx(expected, rel=2e-3)


def test_density_is_squared_before_integration():
    frequency = np.array([0.0, 1.0])
    assert noise_bench.integrate_density(frequency, np.array([2.0, 2.0])) == pytest.approx(2.0)
    assert noise_bench.integrate_density(frequency, np.array([0.0, 2.0])) == pytest.approx(math.sqrt(2.0))


@pytest.mark.parametrize("frequency, density", [
    ([1.0], [1.0]),
    ([], []),
    ([1.0, 2.0], [1.0]),
    ([2.0, 1.0], [1.0, 1.0]),
    ([1.0, 1.0], [1.0, 1.0]),
    ([1.0, 2.0], [1.0, -1.0]),
    ([1.0, 2.0], [1.0, float("nan")]),
])
def test_garbled_spectrum_fails(frequency, density):
    with pytest.raises(MeasureError):
        noise_bench.integrate_density(frequency, density)


def test_ktc_of_one_picofarad():
    assert noise_bench.ktc_rms(1e-12, 27) == pytest.approx(64.36e-6, rel=1e-3)
    # colder and larger gives less, in the ratio of the square roots
    assert noise_bench.ktc_rms(4e-12, 27) == pytest.approx(noise_bench.ktc_rms(1e-12, 27) / 2)
    assert noise_bench.ktc_rms(1e-12, -40) < noise_bench.ktc_rms(1e-12, 125)


@pytest.mark.parametrize("capacitance, temperature", [(0.0, 27), (-1e-12, 27), (1e-12, -300)])
def test_ktc_refuses_nonsense(capacitance, temperature):
    with pytest.raises(MeasureError):
        noise_bench.ktc_rms(capacitance, temperature)


def test_parts_add_in_power():
    assert noise_bench.sum_rms([3.0, 4.0]) == pytest.approx(5.0)
    assert noise_bench.sum_rms([4.0, 3.0]) == pytest.approx(5.0)
    with pytest.raises(MeasureError):
        noise_bench.sum_rms([])
    with pytest.raises(MeasureError):
        noise_bench.sum_rms([1.0, -1.0])


def test_sndr_loss_and_transition_width():
    lsb = noise_bench.LSB
    # noise equal to the quantization noise costs 3 dB
    assert noise_bench.sndr_loss_db(lsb / math.sqrt(12)) == pytest.approx(10 * math.log10(2))
    assert noise_bench.sndr_loss_db(0.0) == 0.0
    assert noise_bench.transition_width_lsb(0.1 * lsb) == pytest.approx(0.2563, rel=1e-3)
    assert noise_bench.ideal_sndr_db() == pytest.approx(25.34, abs=0.01)
    with pytest.raises(MeasureError):
        noise_bench.sndr_loss_db(-1e-3)


def test_thevenin_of_the_middle_tap():
    assert noise_bench.thevenin_ohm(2000.0, 2000.0) == pytest.approx(1000.0)
    assert noise_bench.thevenin_ohm(3000.0, 1000.0) == pytest.approx(750.0)
    assert noise_bench.thevenin_ohm(1000.0, 3000.0) == pytest.approx(750.0)
    with pytest.raises(MeasureError):
        noise_bench.thevenin_ohm(0.0, 1000.0)


def test_solver_must_be_sparse():
    noise_bench.check_solver("Circuit: x\nUsing SPARSE 1.3 as Direct Linear Solver\n")
    with pytest.raises(MeasureError):
        noise_bench.check_solver("Using KLU as Direct Linear Solver\n")
    with pytest.raises(MeasureError):
        noise_bench.check_solver("")


def test_tables_and_values(tmp_path):
    table = tmp_path / "tap.txt"
    table.write_text("frequency onoise_spectrum\n1e3 4e-9\n1e4 4e-9\n")
    columns = noise_bench.read_table(str(table), ("frequency", "onoise_spectrum"))
    assert list(columns["frequency"]) == [1e3, 1e4]

    log = tmp_path / "run.log"
    log.write_text("gain = 5.2\nhold_farad = 1.0e-12\n")
    assert noise_bench.read_values(str(log), ("gain", "hold_farad")) == {"gain": 5.2, "hold_farad": 1e-12}

    with pytest.raises(MeasureError):
        noise_bench.read_values(str(log), ("gain", "upper_ohm"))
    table.write_text("frequency onoise_spectrum\n1e3 abc\n")
    with pytest.raises(MeasureError):
        noise_bench.read_table(str(table), ("frequency", "onoise_spectrum"))
    with pytest.raises(MeasureError):
        noise_bench.read_table(str(tmp_path / "missing.txt"), ("frequency",))


def write_run(folder, gain=5.0, density=10e-9, solver="Using SPARSE 1.3 as Direct Linear Solver"):
    frequency = np.logspace(3, 12, 361)
    # white output noise to 1 GHz, then nothing
    output = np.where(frequency <= 1e9, density, 0.0)
    tap_density = math.sqrt(4 * noise_bench.BOLTZMANN * 300.15 * 1000.0)
    lines = ["frequency onoise_spectrum"] + [f"{f:.8e} {d:.8e}" for f, d in zip(frequency, output)]
    (folder / "preamp.txt").write_text("\n".join(lines) + "\n")
    lines = ["frequency onoise_spectrum"] + [f"{f:.8e} {tap_density:.8e}" for f in frequency[:3]]
    (folder / "tap.txt").write_text("\n".join(lines) + "\n")
    (folder / "run.log").write_text(f"{solver}\nupper_ohm = 2000\nlower_ohm = 2000\n"
                                    f"gain = {gain}\nhold_farad = 1e-12\n")


def test_figures_of_a_known_run(tmp_path):
    write_run(tmp_path)
    figures = noise_bench.measure(str(tmp_path), 27.0)
    preamp = 10e-9 * math.sqrt(1e9) / 5.0
    assert figures["preamp_uv"] == pytest.approx(1e6 * preamp, rel=0.02)
    assert figures["hold_uv"] == pytest.approx(64.36, rel=1e-3)
    assert figures["tap_thermal_ratio"] == pytest.approx(1.0, rel=1e-6)
    total = math.hypot(preamp, 64.36e-6)
    assert figures["total_lsb"] == pytest.approx(total / noise_bench.LSB, rel=0.02)
    # twice the gain halves the input-referred preamp noise
    write_run(tmp_path, gain=10.0)
    assert noise_bench.measure(str(tmp_path), 27.0)["preamp_uv"] == pytest.approx(1e6 * preamp / 2, rel=0.02)


def test_run_on_klu_or_incomplete_fails(tmp_path):
    write_run(tmp_path, solver="Using KLU as Direct Linear Solver")
    with pytest.raises(MeasureError):
        noise_bench.measure(str(tmp_path), 27.0)
    write_run(tmp_path)
    (tmp_path / "tap.txt").unlink()
    with pytest.raises(MeasureError):
        noise_bench.measure(str(tmp_path), 27.0)


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError):
        noise_bench.measure(str(tmp_path), 27.0)


def test_silent_ladder_fails(tmp_path):
    write_run(tmp_path)
    # a tap density a tenth of 4kTR, as from resistors that make no noise
    text = (tmp_path / "tap.txt").read_text().splitlines()
    rows = [line.split() for line in text[1:]]
    (tmp_path / "tap.txt").write_text("\n".join([text[0]] + [f"{f} {float(d) / 10:.8e}" for f, d in rows]) + "\n")
    with pytest.raises(MeasureError):
        noise_bench.measure(str(tmp_path), 27.0)
