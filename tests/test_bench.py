"""Tests of the command benches' own arithmetic (gapcap/bench.py): no simulation."""
import pytest

from gapcap import bench, training


def test_train_us_done_is_the_training_time():
    """A training that ended done reports its own link time."""
    assert bench.train_us({"status": "done", "train_us": 78.736, "cycles": 9852}) == pytest.approx(78.736), \
        "a finished training reports its time"


@pytest.mark.parametrize("status", ["fail", "timeout"])
def test_train_us_failed_is_the_whole_limit(status):
    """A training that failed after a few cycles never reached error-free operation: it reports the
    whole cycle limit (800 us), not the 1.7 us it took to fail, so the row cannot pass."""
    r = {"status": status, "train_us": 1.744, "cycles": 218, "route": "long", "fail_step": "IDLE_CAL",
         "reason": "offset beyond trim range"}
    t = bench.train_us(r)
    assert t == pytest.approx(training.DEFAULT_MAX_CYCLES * 8e-3), f"a {status} reports the limit, got {t}"
    assert t > 250, "the limit lies beyond the specification's 250 us"
