# ==============================================================================
# test_report.py    Tests of figure printing and error exit
# ==============================================================================

import pytest

from measure import MeasureError
from measure.report import main, print_figures, run_folder


def test_figures_print_as_name_equals_value(capsys):
    print_figures({"sfdr_db": 61.234567, "power_mw": 72})
    assert capsys.readouterr().out == "sfdr_db = 61.2346\npower_mw = 72\n"


@pytest.mark.parametrize("value", [float("nan"), float("inf"), None, "61"])
def test_bad_figure_raises_and_prints_nothing(capsys, value):
    with pytest.raises(MeasureError):
        print_figures({"power_mw": 72.0, "sfdr_db": value})
    assert capsys.readouterr().out == ""


def test_unset_run_folder_raises(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_DIR"):
        run_folder()


def test_main_exits_non_zero_with_message(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def measurement(folder):
        raise MeasureError(f"{folder / 'sfdr.dat'}: no such file")

    with pytest.raises(SystemExit) as stop:
        main(measurement)
    assert stop.value.code == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "sfdr.dat: no such file" in output.err


def test_main_prints_figures_of_the_run_folder(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    main(lambda folder: {"folder_ok": float(folder == tmp_path)})
    assert capsys.readouterr().out == "folder_ok = 1\n"
