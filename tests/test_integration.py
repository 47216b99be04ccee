import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas import MeasurementError, integration  # noqa: E402

SPARAM = {"s11_db": -25.0, "s12_db": -53.1, "s21_db": -0.57, "s22_db": -1.34, "zout_re_ohm": 1213.0,
          "zout_im_ohm": 323.4, "mu_min": 0.993, "mu_min_ghz": 5.34, "mu_min_loaded": 0.994,
          "mu_min_loaded_ghz": 5.35}


def bench_run(folder, run_log="", post_log=None):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(run_log)
    if post_log is not None:
        (folder / "post.log").write_text(post_log)


def lines(values):
    return "".join(f"{name} = {value}\n" for name, value in values.items())


def runs(root):
    """A whole set of integration runs with distinct figures."""
    for run, corner, code in (("sparam_tt", "tt", None), ("sparam_ff_cold", "ff_cold", 7)):
        name = corner if code is None else f"{corner}_code_{code}.0"
        values = dict(SPARAM, mu_min=0.984 if code else 0.993)
        bench_run(root / run / "spec" / "sparam" / name, "", lines(values))
    for index, corner in enumerate(integration.CORNERS):
        levels = {name: 0.1 * index + 0.001 * number
                  for number, (_, name) in enumerate(integration.PINS)}
        levels.update(idd_ma=2.9 + index, idd_ramp_ma=2.9 + index)
        bench_run(root / "dc" / "spec" / "dc" / corner, lines(levels))
        bench_run(root / "wake" / "spec" / "wake" / corner, "",
                  lines({"idd_standby_ua": 10 ** -index, "idd_awake_ma": 2.7, "wake_us": 0.2}))
    for code in integration.CODES:
        name = f"tt_code_{code}.0"
        bench_run(root / "codes" / "spec" / "ac" / name, "",
                  lines({"gain_db": 20 + code * 0.4, "s11_max_db": -22.5}))
        bench_run(root / "codes" / "spec" / "noise" / name, "", lines({"nf_db": 2.9 + code / 100}))
        iip3 = ("iip3: no figure: iip3_dbm, IM3 grows 2.1 dB per dB\n" if code == 7
                else lines({"iip3_dbm": -9.0 - code}))
        bench_run(root / "codes" / "spec" / "iip3" / name, "", iip3)
    for run in integration.RUNS:
        (root / run / "command").write_text(f"signoff sim extras/pirqtank.toml {run}\n")


@pytest.fixture
def clean(monkeypatch):
    monkeypatch.setattr(integration, "revision", lambda root: ("abc1234", []))


def test_page(tmp_path, clean):
    runs(tmp_path)
    text = integration.page(tmp_path)
    assert "commit abc1234." in text
    assert "| S12 at 1.96 GHz | -53.1 | -53.1 | dB |" in text
    assert "| least mu | 0.993 | 0.984 |  |" in text
    assert "mu falls below 1 (least 0.984, at ff_cold at code 7)" in text
    assert "| ss_hot | 3.900 | 3.900 |" in text
    assert "| ff_cold | 0.010 | 2.700 | 0.200 |" in text
    assert "| tail (inner) | 0.011 | 0.111 | 0.211 | 0.311 |" in text
    assert "| 3 | 21.20 | -22.5 | 2.93 | -12.00 |" in text
    assert "| 7 | 22.80 | -22.5 | 2.97 | no figure (IM3 grows 2.1 dB per dB) |" in text
    assert "`signoff sim extras/pirqtank.toml wake`" in text


def test_page_names_changed_core_sources(tmp_path, monkeypatch):
    monkeypatch.setattr(integration, "revision", lambda root: ("abc1234", ["xschem/qcell.sch"]))
    runs(tmp_path)
    assert "commit abc1234 with uncommitted changes to xschem/qcell.sch" in integration.page(tmp_path)


def test_stable_two_port(tmp_path, clean):
    runs(tmp_path)
    for run in ("sparam_tt", "sparam_ff_cold"):
        for log in (tmp_path / run).glob("spec/sparam/*/post.log"):
            log.write_text(lines(dict(SPARAM, mu_min=1.2)))
    assert "mu stays above 1" in integration.page(tmp_path)


def test_unfinished_run_fails(tmp_path, clean):
    runs(tmp_path)
    (tmp_path / "wake" / "command").unlink()
    with pytest.raises(MeasurementError, match="did not finish"):
        integration.page(tmp_path)


def test_missing_corner_fails(tmp_path, clean):
    runs(tmp_path)
    (tmp_path / "dc" / "spec" / "dc" / "ss_cold" / "run.log").rename(tmp_path / "dc" / "stray.log")
    (tmp_path / "dc" / "spec" / "dc" / "ss_cold").rmdir()
    with pytest.raises(MeasurementError, match="0 runs of dc at ss_cold"):
        integration.page(tmp_path)


def test_garbled_figure_fails(tmp_path, clean):
    runs(tmp_path)
    log = tmp_path / "codes" / "spec" / "noise" / "tt_code_2.0" / "post.log"
    log.write_text("nf_db = 2.9x\n")
    with pytest.raises(MeasurementError, match="not printed: nf_db"):
        integration.page(tmp_path)


def test_bench_folder_tells_codes_apart(tmp_path):
    for name in ("tt", "tt_code_1.0", "tt_code_10.0", "ss_hot_code_1.0"):
        (tmp_path / "spec" / "ac" / name).mkdir(parents=True)
    assert integration.bench_folder(tmp_path, "ac", "tt", 1).name == "tt_code_1.0"
    assert integration.bench_folder(tmp_path, "ac", "tt").name == "tt"
    assert integration.bench_folder(tmp_path, "ac", "ss_hot", 1).name == "ss_hot_code_1.0"
    with pytest.raises(MeasurementError):
        integration.bench_folder(tmp_path, "ac", "ss_hot")


def test_figures_without_logs_fail(tmp_path):
    with pytest.raises(MeasurementError, match="no run.log"):
        integration.figures(tmp_path, ("gain_db",))
