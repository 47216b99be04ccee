import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from signals import adaptive_grid  # noqa: E402
from meas import MeasurementError, post, wake  # noqa: E402

STANDBY = 2e-6
AWAKE = 3e-3
TAU = 0.1e-6
STEP = 0.5e-6

TIME = adaptive_grid(3e-6, 2e-9, seed=7)
ENABLE = np.clip((TIME - STEP) / 1e-9, 0, 1)
AFTER = np.clip(TIME - STEP - 1e-9, 0, None)
IDD = STANDBY + (AWAKE - STANDBY) * (1 - np.exp(-AFTER / TAU))


def test_standby_current():
    assert wake.standby_current(TIME, ENABLE, IDD) == pytest.approx(STANDBY, rel=1e-9)


def test_standby_current_is_weighted_by_time():
    # 1 uA over the first 0.4 us and 4 uA over the last 0.1 us before the step, on a grid
    # that is four times as dense in the first part
    time = np.concatenate([np.linspace(0, 0.4e-6, 401), np.linspace(0.4001e-6, 0.5e-6, 26),
                           [0.501e-6, 1e-6]])
    enable = np.where(time > 0.5e-6, 1.0, 0.0)
    idd = np.where(time <= 0.4e-6, 1e-6, 4e-6)
    assert wake.standby_current(time, enable, idd) == pytest.approx(1.6e-6, rel=2e-3)


def test_known_wake_up():
    # from the enable at 90% (0.9 ns after the step) until the current is within 5% of AWAKE
    expected = 0.1e-9 + TAU * math.log((AWAKE - STANDBY) / (0.05 * AWAKE))
    result = wake.wake(TIME, ENABLE, IDD, 1e-3)
    assert result.settle_us == pytest.approx(expected * 1e6, abs=0.002)
    assert result.final_current == pytest.approx(AWAKE, rel=1e-6)


def test_dead_after_the_step_gives_no_figure():
    idd = np.full(TIME.size, STANDBY)
    result = wake.wake(TIME, ENABLE, idd, 1e-3)
    assert result.settle_us is None
    assert "below" in result.reason


@pytest.mark.parametrize("enable, message", [
    (np.ones(TIME.size), "already on"),
    (np.zeros(TIME.size), "never steps on"),
])
def test_enable_that_never_steps_fails(enable, message):
    with pytest.raises(MeasurementError, match=message):
        wake.standby_current(TIME, enable, IDD)


# the wake bench's post

def run_post(folder, text, monkeypatch, capsys):
    (folder / "wake.txt").write_text(text)
    monkeypatch.setitem(os.environ, "SIGNOFF_DIR", str(folder))
    status = post.main(["wake", "--min-current", "1e-3"])
    return status, capsys.readouterr()


def test_post_prints_the_figures(tmp_path, monkeypatch, capsys):
    rows = "\n".join(f"{t:.12e} {e:.12e} {i:.12e}" for t, e, i in zip(TIME, ENABLE, IDD))
    status, output = run_post(tmp_path, f"time enable idd\n{rows}\n", monkeypatch, capsys)
    assert status == 0
    lines = dict(line.split(" = ") for line in output.out.splitlines())
    assert float(lines["idd_standby_ua"]) == pytest.approx(2.0, rel=1e-6)
    assert float(lines["idd_awake_ma"]) == pytest.approx(3.0, rel=1e-6)
    assert float(lines["wake_us"]) == pytest.approx(0.2995, abs=0.002)


def test_post_without_idd_fails(tmp_path, monkeypatch, capsys):
    status, output = run_post(tmp_path, "time enable\n0 0\n1e-9 0\n2e-9 1\n", monkeypatch, capsys)
    assert status == 1
    assert "no vector 'idd'" in output.err
