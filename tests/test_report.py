"""Figure printing tests"""

from measure.rf import MeasureError
from measure.report import report
from measure.wrdata import WrdataError


def test_report_prints_figures(capsys, monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert report("post_test", lambda folder: {"gain_db": 15.25, "folder_ok": folder == str(tmp_path)}) == 0
    out = capsys.readouterr().out.splitlines()
    assert out == ["gain_db = 15.25", "folder_ok = 1"]


def test_report_failure_prints_no_figure(capsys, monkeypatch, tmp_path):
    """A measure, reader or file failure gives one ERROR line, exit status 1, no figure."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for error in (MeasureError("band not reached"), WrdataError("cut table"), FileNotFoundError("x.dat")):
        def compute(folder, error=error):
            raise error
        assert report("post_test", compute) == 1
        out = capsys.readouterr().out.splitlines()
        assert len(out) == 1 and out[0].startswith("ERROR: post_test:")
        assert " = " not in out[0]
