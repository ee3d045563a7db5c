# ============================================================================
# test_lanes.py  conversions on the bench's lane and the shared pool
# ============================================================================
import threading

import pytest

from tsense import channel


class Meter:
    """Counts the works running at once; each waits at a barrier of the expected width."""

    def __init__(self, width):
        self.running = 0
        self.most = 0
        self.lock = threading.Lock()
        self.barrier = threading.Barrier(width) if width > 1 else None

    def __call__(self, value):
        with self.lock:
            self.running += 1
            self.most = max(self.most, self.running)
        if self.barrier:
            try:
                self.barrier.wait(timeout=2)
            except threading.BrokenBarrierError:
                pass
        with self.lock:
            self.running -= 1
        return value * 10


def test_without_pool_one_at_a_time(tmp_path):
    meter = Meter(1)
    assert channel.lanes([3, 1, 2], meter, pool_size=0, slots=tmp_path) == [30, 10, 20]
    assert meter.most == 1


def test_pool_adds_lanes_in_order(tmp_path):
    meter = Meter(3)
    assert channel.lanes(list(range(9)), meter, pool_size=2, slots=tmp_path) == [value * 10 for value in range(9)]
    assert meter.most == 3


def test_no_more_lanes_than_settings(tmp_path):
    meter = Meter(2)
    assert channel.lanes([5, 6], meter, pool_size=4, slots=tmp_path) == [50, 60]
    assert meter.most == 2
    assert sorted(path.name for path in tmp_path.iterdir()) == ["slot0"]


def test_two_benches_share_the_pool(tmp_path):
    # Two benches with a pool of one: at most their own two lanes and one slot at once
    meter = Meter(3)
    results = {}
    benches = [threading.Thread(target=lambda key=key: results.setdefault(key, channel.lanes(list(range(6)), meter, 1, tmp_path)))
               for key in ("first", "second")]
    for bench in benches:
        bench.start()
    for bench in benches:
        bench.join()
    assert results["first"] == results["second"] == [value * 10 for value in range(6)]
    assert meter.most == 3


def test_failure_reaches_the_bench(tmp_path):
    def work(value):
        if value == 2:
            raise channel.RunError("ngspice failed")
        return value

    with pytest.raises(channel.RunError):
        channel.lanes([1, 2, 3], work, pool_size=1, slots=tmp_path)
