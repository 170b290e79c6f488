import pytest

from cli import main
from record import MeasurementError, read_record
from synthesize import db_to_ratio, time_points, upconverted, write_record
from tones import tones

AMPLITUDE = 0.01


def output_record(path, f_lo, f_bb, gain, image_dbc=-30, lo_dbc=-40, swap=False, periods=4):
    time = time_points(periods / f_bb, 3 * f_lo)
    wanted = AMPLITUDE * db_to_ratio(gain)
    out = upconverted(time, f_lo, f_bb, wanted, wanted * db_to_ratio(image_dbc),
                      wanted * db_to_ratio(lo_dbc), wanted * db_to_ratio(-10), swap)
    return write_record(path, time, out)


def figures(argv, capsys):
    assert main(argv) == 0
    lines = capsys.readouterr().out.splitlines()
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_known_ratios(tmp_path, capsys):
    path = output_record(tmp_path / "out.txt", 2e9, 200e6, gain=10)
    result = figures(["tones", "--record", str(path), "--f-lo", "2e9", "--f-bb", "200e6",
                      "--amp", "0.01", "--periods", "2"], capsys)
    assert list(result) == ["gain_db", "image_dbc", "lo_dbc"]
    assert result["gain_db"] == pytest.approx(10, abs=0.05)
    assert result["image_dbc"] == pytest.approx(-30, abs=0.05)
    assert result["lo_dbc"] == pytest.approx(-40, abs=0.05)


def test_swapped_sign_reads_swapped(tmp_path):
    record = read_record(output_record(tmp_path / "out.txt", 2e9, 200e6, gain=10, swap=True))
    result = dict(tones(record, 2e9, 200e6, AMPLITUDE, 2))
    assert result["gain_db"] == pytest.approx(-20, abs=0.05)
    assert result["image_dbc"] == pytest.approx(30, abs=0.05)
    assert result["lo_dbc"] == pytest.approx(-10, abs=0.05)


def test_window_ends_at_end_option(tmp_path):
    record = read_record(output_record(tmp_path / "out.txt", 2e9, 200e6, gain=10))
    result = dict(tones(record, 2e9, 200e6, AMPLITUDE, 2, end=12e-9))
    assert result["gain_db"] == pytest.approx(10, abs=0.05)


@pytest.mark.parametrize("periods, end", [(5, None), (2, 25e-9), (3, 12e-9)])
def test_window_outside_record_fails(tmp_path, periods, end):
    record = read_record(output_record(tmp_path / "out.txt", 2e9, 200e6, gain=10))
    with pytest.raises(MeasurementError):
        tones(record, 2e9, 200e6, AMPLITUDE, periods, end)


@pytest.mark.parametrize("f_lo, f_bb", [(2e9, 300e6), (200e6, 200e6)])
def test_lo_not_a_multiple_fails(tmp_path, f_lo, f_bb):
    record = read_record(output_record(tmp_path / "out.txt", 2e9, 200e6, gain=10))
    with pytest.raises(MeasurementError):
        tones(record, f_lo, f_bb, AMPLITUDE, 2)


def test_flatness(tmp_path, capsys):
    plan = {"ref": (2e9, 200e6, 10.0), "delta_100m_db": (100e6, 10e6, 10.5),
            "delta_5g_db": (5e9, 200e6, 7.0), "delta_6g_db": (6e9, 200e6, 5.5)}
    argument = {}
    for name, (f_lo, f_bb, gain) in plan.items():
        path = output_record(tmp_path / f"{name}.txt", f_lo, f_bb, gain)
        argument[name] = f"{path}:{f_lo:g}:{f_bb:g}"

    result = figures(["flatness", "--ref", argument["ref"],
                      "--point", f"delta_100m_db={argument['delta_100m_db']}",
                      "--point", f"delta_5g_db={argument['delta_5g_db']}",
                      "--point", f"delta_6g_db={argument['delta_6g_db']}",
                      "--amp", "0.01", "--periods", "2"], capsys)
    assert list(result) == ["gain_ref_db", "delta_100m_db", "delta_5g_db", "delta_6g_db"]
    assert result["gain_ref_db"] == pytest.approx(10, abs=0.05)
    assert result["delta_100m_db"] == pytest.approx(0.5, abs=0.05)
    assert result["delta_5g_db"] == pytest.approx(-3, abs=0.05)
    assert result["delta_6g_db"] == pytest.approx(-4.5, abs=0.05)


@pytest.mark.parametrize("names", [("delta_5g_db", "delta_5g_db"), ("gain_ref_db", "delta_5g_db")])
def test_flatness_names_must_differ(tmp_path, names):
    path = output_record(tmp_path / "out.txt", 2e9, 200e6, gain=10)
    arguments = ["flatness", "--ref", f"{path}:2e9:200e6", "--amp", "0.01"]
    for name in names:
        arguments += ["--point", f"{name}={path}:2e9:200e6"]
    assert main(arguments) == 1


def test_print_keeps_named_figures(tmp_path, capsys):
    path = output_record(tmp_path / "out.txt", 2e9, 200e6, gain=10)
    result = figures(["tones", "--record", str(path), "--f-lo", "2e9", "--f-bb", "200e6",
                      "--amp", "0.01", "--print", "lo_dbc", "--print", "image_dbc"], capsys)
    assert list(result) == ["image_dbc", "lo_dbc"]
    assert result["lo_dbc"] == pytest.approx(-40, abs=0.05)


def test_print_of_unknown_figure_fails(tmp_path, capsys):
    path = output_record(tmp_path / "out.txt", 2e9, 200e6, gain=10)
    assert main(["tones", "--record", str(path), "--f-lo", "2e9", "--f-bb", "200e6",
                 "--amp", "0.01", "--print", "gain"]) == 1
    assert capsys.readouterr().out == ""
