import numpy as np
import pytest

from faiquad import post
from faiquad.measure import MeasureError


def write_columns(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join("%.9e" % value for value in row) + "\n")


def write_startup(directory, ramp_final, wake_final):
    write_columns(directory / "bias_startup_op.dat", ["vcm_reference", "ntail_reference"], [[0.72, 0.40]])
    time = np.linspace(0, 1e-6, 101)
    write_columns(directory / "bias_startup_ramp.dat", ["time", "v(vcm)"],
                  [[t, ramp_final * (1 - np.exp(-t / 50e-9))] for t in time])
    wake = [[t, wake_final * (1 - np.exp(-max(t - 200e-9, 0) / 20e-9)), 0.40 * (1 - np.exp(-max(t - 200e-9, 0) / 20e-9))]
            for t in time]
    write_columns(directory / "bias_startup_wake.dat", ["time", "v(vcm)", "v(xcore.ntail)"], wake)
    write_step(directory, 0, 0.0)
    write_step(directory, 255, 0.0)


def write_step(directory, code, overshoot):
    # a load step at 300 ns that pulls vcm down by 20 mV, with a given overshoot
    time = np.linspace(0, 1.3e-6, 1301)
    rows = []
    for t in time:
        settled = t - 300e-9
        drop = 0.0 if settled < 0 else 0.02 * (1 - np.exp(-settled / 5e-9) + overshoot * np.exp(-settled / 40e-9) * np.sin(settled / 10e-9))
        rows.append([t, 0.70 - drop])
    write_columns(directory / ("bias_startup_step_%d.dat" % code), ["time", "v(vcm)"], rows)


# bias start-up

def test_operating_point_reads_one_row(tmp_path):
    write_columns(tmp_path / "op.dat", ["a", "b"], [[1.0, 2.5]])
    assert post.operating_point(str(tmp_path / "op.dat")) == {"a": 1.0, "b": 2.5}


def test_operating_point_of_two_rows_fails(tmp_path):
    write_columns(tmp_path / "op.dat", ["a", "b"], [[1.0, 2.5], [1.0, 2.5]])
    with pytest.raises(MeasureError):
        post.operating_point(str(tmp_path / "op.dat"))


@pytest.mark.parametrize("ramp, wake", [(0.72, 0.445), (0.445, 0.72)])
def test_startup_error_takes_the_worse_start(tmp_path, ramp, wake):
    write_startup(tmp_path, ramp, wake)
    figures = post.bias_startup_figures(str(tmp_path))
    assert figures["vcm_error_mv"] == pytest.approx(275, abs=1)


def test_startup_at_the_reference_reads_small(tmp_path):
    write_startup(tmp_path, 0.72, 0.72)
    figures = post.bias_startup_figures(str(tmp_path))
    assert figures["vcm_error_mv"] < 0.01
    assert 100 < figures["wake_ntail_ns"] < 160


def test_startup_without_wake_record_fails(tmp_path):
    write_startup(tmp_path, 0.72, 0.72)
    (tmp_path / "bias_startup_wake.dat").unlink()
    with pytest.raises(MeasureError):
        post.bias_startup_figures(str(tmp_path))


def test_vcm_margin_takes_the_code_that_rings_most(tmp_path):
    write_startup(tmp_path, 0.72, 0.72)
    write_step(tmp_path, 255, 0.3)
    figures = post.bias_startup_figures(str(tmp_path))
    assert figures["vcm_overshoot_pct_code0"] < 0.1
    assert figures["vcm_overshoot_pct_code255"] > 5
    assert figures["vcm_phase_margin_deg"] < 65


def test_vcm_margin_without_step_record_fails(tmp_path):
    write_startup(tmp_path, 0.72, 0.72)
    (tmp_path / "bias_startup_step_255.dat").unlink()
    with pytest.raises(MeasureError):
        post.bias_startup_figures(str(tmp_path))


def startup_rows(out_tau, common_tau, code=77, moved_code=None):
    """A run with calibration at 2.1 us, two sleeps and wakes whose settling follows the given time constants."""
    times = np.concatenate([
        np.linspace(0, 2.5e-6, 2501), np.linspace(2.6e-6, 22.4e-6, 100),
        np.linspace(22.5e-6, 24e-6, 1501), np.linspace(24.1e-6, 123.9e-6, 100),
        np.linspace(124e-6, 125.5e-6, 1501),
    ])
    rows = []
    for t in times:
        wake = 124e-6 if t >= 124e-6 else 22.5e-6 if t >= 22.5e-6 else None
        asleep = 2.5e-6 < t < 22.5e-6 or 24e-6 < t < 124e-6
        if asleep:
            out, common = 0.0, 0.3
        elif wake is None:
            out, common = 0.08 * (1 - np.exp(-max(t - 200e-9, 0) / 100e-9)), 0.72
        else:
            tau_out, tau_common = out_tau[wake > 100e-6], common_tau[wake > 100e-6]
            out = 0.08 * (1 - np.exp(-(t - wake) / tau_out))
            common = 0.72 - 0.1 * np.exp(-(t - wake) / tau_common)
        value = moved_code if (moved_code is not None and t > 124e-6) else code
        bits = [1.2 * ((value >> bit) & 1) for bit in range(8)]
        done = 1.2 if t > 2.1e-6 else 0.0
        rows.append([t, out, common, done] + bits + [1.2, -2.5e-3])
    return rows


def write_startup_run(directory, out_tau=(40e-9, 20e-9), common_tau=(10e-9, 10e-9), **code):
    names = ["time", "out", "common", "v(done)"] + ["v(code%d)" % bit for bit in range(8)] + ["v(vdd)", "i(vvdd)"]
    write_columns(directory / "startup.dat", names, startup_rows(out_tau, common_tau, **code))


def test_each_sleep_has_its_own_wake_time(tmp_path):
    write_startup_run(tmp_path)
    figures, errors = post.startup_figures(str(tmp_path))
    assert errors == []
    # 1 % of a first-order step takes ln(100) time constants
    assert figures["wake_20us_ns"] == pytest.approx(40 * np.log(100), abs=2)
    assert figures["wake_ns"] == pytest.approx(20 * np.log(100), abs=2)
    assert figures["code"] == 77
    assert figures["idd_ma"] == pytest.approx(2.5, rel=1e-6)


@pytest.mark.parametrize("out_tau, common_tau, slower", [
    ((10e-9, 10e-9), (50e-9, 10e-9), 50 * np.log(10)),
    ((50e-9, 10e-9), (10e-9, 10e-9), 50 * np.log(100)),
])
def test_wake_time_is_the_slower_of_output_and_common_mode(tmp_path, out_tau, common_tau, slower):
    write_startup_run(tmp_path, out_tau, common_tau)
    figures, _ = post.startup_figures(str(tmp_path))
    assert figures["wake_20us_ns"] == pytest.approx(slower, abs=2)


def test_code_moved_across_a_sleep_leaves_that_wake_out(tmp_path):
    write_startup_run(tmp_path, moved_code=78)
    figures, errors = post.startup_figures(str(tmp_path))
    assert "wake_ns" not in figures and "code" not in figures
    assert "wake_20us_ns" in figures
    assert any("code moved" in error for error in errors)


def test_leaked_wake_reads_the_settling_after_pd_falls(tmp_path):
    times = np.linspace(0, 1.7e-6, 1701)
    rows = [[t, 0.08 * (1 - np.exp(-max(t - 200e-9, 0) / 30e-9)), 0.72, 1.2] for t in times]
    write_columns(tmp_path / "wake_leaked.dat", ["time", "out", "common", "v(vdd)"], rows)
    assert post.leaked_wake_ns(str(tmp_path)) == pytest.approx(30 * np.log(100), abs=2)


def test_leaked_wake_without_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.leaked_wake_ns(str(tmp_path))
