"""Number reading of the datasheet curves."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import plot_datasheet  # noqa: E402
from plot_datasheet import PlotError  # noqa: E402


def test_wrdata_known_file():
    scale, gain, phase = plot_datasheet.read_wrdata(CASES / "plot_wrdata.txt", 2)
    assert scale == [10.0, 100.0, 1000.0]
    assert gain == [40.0, 20.0, -5.0]
    assert phase == [-90.0, -135.0, -180.0]


def test_wrdata_wrong_vector_count():
    with pytest.raises(PlotError, match="columns"):
        plot_datasheet.read_wrdata(CASES / "plot_wrdata.txt", 1)


def test_wrdata_scale_not_repeated(tmp_path):
    text = (CASES / "plot_wrdata.txt").read_text().replace("1.0000000000e+02 -1.35", "1.0000000000e+03 -1.35")
    (tmp_path / "shifted.txt").write_text(text)
    with pytest.raises(PlotError, match="scale"):
        plot_datasheet.read_wrdata(tmp_path / "shifted.txt", 2)


@pytest.mark.parametrize("line", ["1.0 2.0 abc 4.0", "1.0 2.0 3.0", "1.0 nan 1.0 2.0", "1.0 2.0 1.0 inf"])
def test_garbled_line_fails(tmp_path, line):
    text = (CASES / "plot_wrdata.txt").read_text() + line + "\n"
    (tmp_path / "garbled.txt").write_text(text)
    with pytest.raises(PlotError):
        plot_datasheet.read_wrdata(tmp_path / "garbled.txt", 2)


def test_missing_and_empty_files_fail(tmp_path):
    with pytest.raises(PlotError, match="missing"):
        plot_datasheet.read_wrdata(tmp_path / "none.txt", 1)
    (tmp_path / "empty.txt").write_text("# frequency_hz model_db transistors_db\n\n")
    with pytest.raises(PlotError, match="no numbers"):
        plot_datasheet.read_rows(tmp_path / "empty.txt")


def test_headed_known_file():
    frequency, modelled, transistors = plot_datasheet.read_headed(
        CASES / "plot_model_curve.txt", ["frequency_hz", "model_db", "transistors_db"])
    assert frequency == [10.0, 1000.0, 100000.0]
    assert modelled == [60.5, 55.0, 31.5]
    assert transistors == [61.0, 54.0, 33.0]


def test_headed_columns_swapped_fail():
    with pytest.raises(PlotError, match="begins"):
        plot_datasheet.read_headed(CASES / "plot_model_curve.txt", ["frequency_hz", "transistors_db", "model_db"])


def test_scale_must_rise():
    plot_datasheet.check_rising("case", [1.0, 2.0, 3.0])
    with pytest.raises(PlotError):
        plot_datasheet.check_rising("case", [1.0, 3.0, 2.0])


def test_folder_point():
    assert plot_datasheet.folder_point("ss_cold_esr_0.01_iload_0.0", "ss_cold") == ({"esr": 0.01, "iload": 0.0}, None)
    assert plot_datasheet.folder_point("tt_iload_0_tramp_1e-05_sample_3", "tt") == ({"iload": 0.0, "tramp": 1e-5}, 3)
    assert plot_datasheet.folder_point("tt", "tt") == ({}, None)
    assert plot_datasheet.folder_point("ss_cold_esr_0.01", "ss") is None
    assert plot_datasheet.folder_point("ff_hot_esr_0.01", "tt") is None


def test_run_folder_nominal_only(tmp_path):
    for name in ("tt_esr_0.1_iload_0.0", "tt_esr_0.1_iload_0.01", "tt_esr_0.1_iload_0.01_sample_2", "ff_hot_esr_0.1_iload_0.01"):
        (tmp_path / name).mkdir()
    assert plot_datasheet.run_folder(tmp_path, "tt", esr=0.1, iload=0).name == "tt_esr_0.1_iload_0.0"
    assert plot_datasheet.run_folder(tmp_path, "tt", esr="0.1", iload=0.01).name == "tt_esr_0.1_iload_0.01"
    with pytest.raises(PlotError, match="no run"):
        plot_datasheet.run_folder(tmp_path, "tt", esr=0.5, iload=0)
    with pytest.raises(PlotError, match="missing run folder"):
        plot_datasheet.run_folder(tmp_path / "none", "tt")


def test_drift_points(tmp_path):
    (tmp_path / "drift_points.txt").write_text("# temp_c vref_v vout_v\n85 0.801 1.202\n-40 0.799 1.198\n")
    assert plot_datasheet.drift_points(tmp_path) == [(-40.0, 0.799, 1.198), (85.0, 0.801, 1.202)]
    (tmp_path / "drift_points.txt").write_text("85 0.801\n-40 0.799\n")
    with pytest.raises(PlotError):
        plot_datasheet.drift_points(tmp_path)
    (tmp_path / "drift_points.txt").write_text("85 0.801 1.2\n")
    with pytest.raises(PlotError):
        plot_datasheet.drift_points(tmp_path)
    (tmp_path / "drift_points.txt").unlink()
    with pytest.raises(PlotError, match="missing"):
        plot_datasheet.drift_points(tmp_path)


def test_trim_readings(tmp_path):
    (tmp_path / "trim_code08_vout.txt").write_text("9.0e-04 1.19700\n1.0e-03 1.19670\n")
    (tmp_path / "trim_code09_vout.txt").write_text("9.0e-04 1.20680\n1.0e-03 1.20640\n")
    assert plot_datasheet.trim_readings(tmp_path) == {8: 1.1967, 9: 1.2064}
    (tmp_path / "trim_code08_vout.txt").unlink()
    with pytest.raises(PlotError, match="default code"):
        plot_datasheet.trim_readings(tmp_path)


def test_missing_run_stops_the_plots(tmp_path):
    with pytest.raises(PlotError, match="missing run folder"):
        plot_datasheet.main(["--runs", str(tmp_path / "{bench}"), "--curves", str(tmp_path / "curves"),
                             "--model", str(tmp_path / "model"), "--out", str(tmp_path / "out")])


def test_one_run_folder_for_every_bench(tmp_path):
    (tmp_path / "run" / "spec").mkdir(parents=True)
    with pytest.raises(PlotError, match="missing run folder .*run/spec/psrr"):
        plot_datasheet.main(["--runs", str(tmp_path / "run"), "--curves", str(tmp_path / "curves"),
                             "--model", str(tmp_path / "model"), "--out", str(tmp_path / "out")])


def test_psrr_curve_drawn(tmp_path):
    for esr in ("0.01", "0.5"):
        folder = tmp_path / "psrr" / "spec" / "psrr" / f"tt_esr_{esr}"
        folder.mkdir(parents=True)
        (folder / "psrr_db.txt").write_text(" 1.0 70.0\n 10.0 69.0\n 100.0 60.0\n")
    plot_datasheet.plot_psrr(lambda bench: tmp_path / bench / "spec" / bench, "tt", tmp_path)
    assert (tmp_path / "psrr.png").stat().st_size > 1000


def test_rail_steps():
    time = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    assert plot_datasheet.rail_steps(time, [2.7, 2.7, 3.6, 3.6, 2.7, 2.7]) == (2.0, 4.0)
    with pytest.raises(PlotError):
        plot_datasheet.rail_steps(time, [3.6, 3.6, 2.7, 2.7, 3.6, 3.6])
    with pytest.raises(PlotError):
        plot_datasheet.rail_steps(time, [2.7] * 6)
