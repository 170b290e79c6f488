import subprocess
import sys
from pathlib import Path

import pytest

from cli import main
from synthesize import db_to_ratio, time_points, upconverted, write_record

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
