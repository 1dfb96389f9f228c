import os

import pytest

from scripts import run_times


def write(folder, name, when):
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write("x")
    os.utime(path, (when, when))


def test_seconds_span_the_first_and_last_file(tmp_path):
    folder = tmp_path / "spec" / "adc_dc" / "tt"
    write(folder, "run.sp", 1000.0)
    write(folder, "run.log", 1485.0)
    write(folder, "post.log", 1490.0)
    assert run_times.run_seconds(str(folder)) == pytest.approx(490.0)


def test_files_in_any_order(tmp_path):
    folder = tmp_path / "run"
    write(folder, "a", 2000.0)
    write(folder, "b", 1000.0)
    assert run_times.run_seconds(str(folder)) == pytest.approx(1000.0)


def test_table_totals_each_bench(tmp_path):
    spec = tmp_path / "spec"
    write(spec / "model" / "tt", "a", 0.0)
    write(spec / "model" / "tt", "b", 60.0)
    write(spec / "model" / "ss_cold", "a", 0.0)
    write(spec / "model" / "ss_cold", "b", 120.0)
    write(spec / "settle" / "tt", "a", 0.0)
    write(spec / "settle" / "tt", "b", 30.0)
    text = run_times.table(str(spec))
    assert "| model | 2 | 3.0 |" in text
    assert "| settle | 1 | 0.5 |" in text
    assert "| all | 3 | 3.5 |" in text


def test_missing_or_empty_folders_fail(tmp_path):
    with pytest.raises(run_times.RunTimeError):
        run_times.run_folders(str(tmp_path / "nothing"))
    (tmp_path / "spec" / "model").mkdir(parents=True)
    with pytest.raises(run_times.RunTimeError):
        run_times.run_folders(str(tmp_path / "spec"))
    write(tmp_path / "one", "only", 5.0)
    with pytest.raises(run_times.RunTimeError):
        run_times.run_seconds(str(tmp_path / "one"))
