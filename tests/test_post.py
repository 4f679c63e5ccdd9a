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
