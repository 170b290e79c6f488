import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cli import main
from record import MeasurementError, read_record
from synthesize import crowded, db_to_ratio, time_points, upconverted, write_record, write_wrdata

ROOT = Path(__file__).resolve().parent.parent
PROGRAM = [sys.executable, str(Path(__file__).resolve().parent.parent / "bench" / "measure")]
TONES = ["tones", "--f-lo", "2e9", "--f-bb", "200e6", "--amp", "0.01", "--periods", "2"]


@pytest.fixture
def good(tmp_path):
    time = time_points(20e-9, 6e9)
    wanted = 0.01 * db_to_ratio(10)
    out = upconverted(time, 2e9, 200e6, wanted, wanted / 31.6, wanted / 100)
    return write_record(tmp_path / "good.txt", time, out)


def spoil(path, change):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def run(*arguments):
    return subprocess.run([*PROGRAM, *arguments], capture_output=True, text=True, timeout=60)


def test_program_prints_figures_only(good):
    result = run(*TONES, "--record", str(good))
    assert result.returncode == 0, result.stderr
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == [
        "gain_db", "image_dbc", "lo_dbc"]


FAULTS = {
    "text line": lambda lines: lines[:500] + ["simulation interrupted"] + lines[500:],
    "long text line": lambda lines: lines[:500] + ["Warning: timestep too small"] + lines[500:],
    "nan": lambda lines: lines[:500] + [lines[500].split()[0] + " nan"] + lines[501:],
    "missing column": lambda lines: ["time v(out_p)"] + lines[1:],
    "short row": lambda lines: lines[:500] + [lines[500].split()[0]] + lines[501:],
    "empty": lambda lines: [],
    "header only": lambda lines: lines[:1],
    "time backwards": lambda lines: lines[:500] + [lines[502], lines[501]] + lines[503:],
    "time repeats": lambda lines: lines[:501] + [
        lines[500].split()[0] + " " + lines[501].split()[1]] + lines[502:],
    "number cut short": lambda lines: lines[:500] + [
        lines[500].split()[0] + " " + lines[500].split()[1][:5] + "e-02"] + lines[501:],
    "cut short": lambda lines: lines[: len(lines) // 3],
}


@pytest.mark.parametrize("fault", FAULTS)
def test_bad_record_fails(good, fault, capsys):
    assert main([*TONES, "--record", str(spoil(good, FAULTS[fault]))]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert len(output.err.splitlines()) == 1


@pytest.mark.parametrize("fault", ["text line", "nan", "missing column"])
def test_bad_record_fails_program(good, fault):
    result = run(*TONES, "--record", str(spoil(good, FAULTS[fault])))
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1


def test_missing_record_fails_program(tmp_path):
    result = run(*TONES, "--record", str(tmp_path / "none.txt"))
    assert result.returncode == 1
    assert "no such record" in result.stderr


def test_other_signal_column(tmp_path, capsys):
    time = time_points(20e-9, 6e9)
    out = upconverted(time, 2e9, 200e6, 0.02, 0.002, 0.0002)
    path = write_record(tmp_path / "pair.txt", time, out, names=("time", "v(out_p)"))
    assert main([*TONES, "--record", str(path), "--signal", "v(out_p)"]) == 0
    assert "gain_db = 6.0" in capsys.readouterr().out
    assert main([*TONES, "--record", str(path)]) == 1


@pytest.mark.parametrize("arguments", [
    ["--amp", "-1"], ["--periods", "0"], ["--f-lo", "abc"]])
def test_bad_option_is_usage_error(good, arguments):
    with pytest.raises(SystemExit) as exit:
        main([*TONES, "--record", str(good), *arguments])
    assert exit.value.code == 2


# repeated time stamps

def test_point_written_twice_is_one_point(good, capsys):
    before = read_record(good)
    assert main([*TONES, "--record", str(good)]) == 0
    figures = capsys.readouterr().out
    twice = spoil(good, lambda lines: lines[:500] + [lines[500]] + lines[500:])
    after = read_record(twice)
    assert np.array_equal(after.time, before.time)
    assert np.array_equal(after.values, before.values)
    assert main([*TONES, "--record", str(twice)]) == 0
    assert capsys.readouterr().out == figures


def crowded_record(path, digits):
    """Two simulator points 20 as apart at 10 ns, closer than nine digits can print."""
    time = time_points(20e-9, 6e9)
    index = int(np.searchsorted(time, 10e-9))
    time[index] = 10e-9
    time = crowded(time, index, 2e-17)
    out = upconverted(time, 2e9, 200e6, 0.03, 0.001, 0.0003)
    return write_wrdata(path, time, out, digits=digits), len(time)


def test_close_points_at_default_digits_fail(tmp_path):
    path, _ = crowded_record(tmp_path / "nine.txt", 8)
    with pytest.raises(MeasurementError, match="time repeats with other values"):
        read_record(path)


def test_close_points_at_full_digits_stay_apart(tmp_path):
    path, count = crowded_record(tmp_path / "full.txt", 16)
    record = read_record(path)
    assert len(record.time) == count
    assert np.all(np.diff(record.time) > 0)


# records as ngspice lays them out

def test_wrdata_layout_reads_exactly(tmp_path):
    time = time_points(20e-9, 6e9)
    out = upconverted(time, 2e9, 200e6, 0.03, 0.001, 0.0003)
    record = read_record(write_wrdata(tmp_path / "wide.txt", time, out, digits=16))
    assert np.array_equal(record.time, time)
    assert np.array_equal(record.values, out)


def test_record_cut_inside_a_line_fails(tmp_path):
    time = time_points(20e-9, 6e9)
    path = write_wrdata(tmp_path / "cut.txt", time, np.sin(1e9 * time), digits=16)
    text = path.read_text()
    path.write_text(text[: text.rindex(" ", 0, len(text) - 12)])
    with pytest.raises(MeasurementError, match="cut off"):
        read_record(path)


# Every deck that writes a record prints its numbers in full, so no two simulator
# time points can print alike.
DECKS = sorted(path for path in (ROOT / "bench").rglob("*.sp") if "wrdata" in path.read_text())


def test_every_record_deck_prints_in_full():
    assert DECKS
    short = []
    for deck in DECKS:
        control = deck.read_text().partition(".control")[2]
        first = control.index("wrdata")
        digits = re.findall(r"^\s*set\s+numdgt\s*=\s*(\d+)", control[:first], re.MULTILINE)
        if not digits or int(digits[-1]) < 16:
            short.append(str(deck.relative_to(ROOT)))
    assert not short, "decks without set numdgt=16 ahead of wrdata: " + ", ".join(short)
