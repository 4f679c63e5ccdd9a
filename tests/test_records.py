import numpy as np
import pytest

from faiquad import records
from faiquad.measure import MeasureError


def write_columns(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join("%.9e" % value for value in row) + "\n")


def strobe_at(time, first=600e-9, trials=8, period=150e-9, width=50e-9):
    level = np.zeros_like(time)
    for trial in range(trials):
        start = first + trial * period
        level[(time >= start) & (time < start + width)] = 1.2
    return level


def write_duty_run(directory, clean_mv, planted_mv, trials=8):
    # the held value sits at its final level from each strobe on, and at 0 in between
    time = np.arange(0, 1.8e-6, 0.5e-9)
    strobe = strobe_at(time, trials=trials)
    held = strobe > 0.6
    rows = np.column_stack([time, np.full_like(time, 1.2), strobe, held * clean_mv * 1e-3, held * planted_mv * 1e-3])
    write_columns(directory / "duty_cycle.dat", ["time", "v(vdd)", "v(strobe)", "clean", "planted"], rows)


# duty cycle

def test_held_values_read_after_each_strobe():
    time = np.arange(0, 1.8e-6, 0.5e-9)
    strobe = strobe_at(time)
    held = np.where(strobe > 0.6, 0.08, 0.0)
    values = records.held_values(time, strobe, held, 0.6)
    assert len(values) == 8
    assert values == pytest.approx(0.08)


def test_duty_figures_known_shift(tmp_path):
    write_duty_run(tmp_path, 80.0, 84.0)
    figures = records.duty_figures(str(tmp_path))
    assert figures["held_mv"] == pytest.approx(80.0)
    assert figures["held_planted_mv"] == pytest.approx(84.0)
    assert figures["decision_shift_percent"] == pytest.approx(100 * (80 / 84 - 1))


def test_duty_figures_without_offset_read_zero(tmp_path):
    write_duty_run(tmp_path, 80.0, 80.0)
    assert records.duty_figures(str(tmp_path))["decision_shift_percent"] == pytest.approx(0, abs=1e-9)


def test_duty_run_cut_short_fails(tmp_path):
    write_duty_run(tmp_path, 80.0, 84.0, trials=5)
    with pytest.raises(MeasureError):
        records.duty_figures(str(tmp_path))


def test_garbled_duty_data_fails(tmp_path):
    (tmp_path / "duty_cycle.dat").write_text("time v(vdd) v(strobe) clean planted\n0 1.2 0 x 0\n1e-9 1.2\n")
    with pytest.raises(MeasureError):
        records.duty_figures(str(tmp_path))


def test_duty_table_names_each_duty(tmp_path):
    for duty, planted in (("0.45", 84.0), ("0.5", 80.0)):
        (tmp_path / ("tt_duty_" + duty)).mkdir()
        write_duty_run(tmp_path / ("tt_duty_" + duty), 80.0, planted)
    lines = records.duty_table(str(tmp_path))
    assert lines[0].startswith("duty 45 %") and "-4.762 %" in lines[0]
    assert lines[1].startswith("duty 50 %") and "+0.000 %" in lines[1]


# comparator offset

def write_samples(folder, values):
    for number, value in enumerate(values, start=1):
        run = folder / ("tt_sample_%d" % number)
        run.mkdir()
        (run / "run.log").write_text("supply = 1.2\noffset_mv = %s\nhysteresis_mv = 0\n" % value)


def test_offset_figures_known_answer(tmp_path):
    write_samples(tmp_path, [0.1, -0.3, 0.5, -0.1])
    values = records.sample_values(str(tmp_path), "offset_mv")
    figures = records.offset_figures(values, samples=4)
    assert figures["mean_mv"] == pytest.approx(0.05)
    assert figures["sigma_mv"] == pytest.approx(np.std([0.1, -0.3, 0.5, -0.1], ddof=1))
    assert figures["sigma_percent_of_trip"] == pytest.approx(100 * figures["sigma_mv"] / 80)


def test_samples_read_in_number_order(tmp_path):
    write_samples(tmp_path, [float(number) for number in range(1, 12)])
    assert list(records.sample_values(str(tmp_path), "offset_mv")) == [float(number) for number in range(1, 12)]


def test_offset_with_a_garbled_sample_fails(tmp_path):
    write_samples(tmp_path, [0.1, "n/a", 0.5])
    with pytest.raises(MeasureError):
        records.sample_values(str(tmp_path), "offset_mv")


def test_offset_of_a_sample_that_printed_none_fails(tmp_path):
    write_samples(tmp_path, [0.1, -0.3])
    (tmp_path / "tt_sample_2" / "run.log").write_text("comparator_offset: no trip found\n")
    with pytest.raises(MeasureError):
        records.sample_values(str(tmp_path), "offset_mv")


def test_offset_with_missing_samples_fails(tmp_path):
    write_samples(tmp_path, [0.1, -0.3, 0.5])
    values = records.sample_values(str(tmp_path), "offset_mv")
    with pytest.raises(MeasureError):
        records.offset_figures(values, samples=20)


def test_offset_without_the_folder_fails(tmp_path):
    with pytest.raises(MeasureError):
        records.sample_values(str(tmp_path / "missing"), "offset_mv")
