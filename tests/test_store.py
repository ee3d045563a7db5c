# ============================================================================
# test_store.py  one ngspice run for each distinct conversion of a sign-off run
# ============================================================================
import threading

import pytest

from tsense import channel


@pytest.fixture
def logic(tmp_path, monkeypatch):
    image = tmp_path / "logic.vvp"
    image.write_bytes(b"logic one")
    monkeypatch.setattr(channel, "LOGIC", image)
    return image


def inputs(folder, cells="cells one"):
    """A bench's header and cells, whose first line names the bench as signoff writes them."""
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = folder / "header.spice", folder / "cells.spice"
    header.write_text(f"* The header of bench {folder.name}\nheader one\n")
    netlist.write_text(f"* The cells of bench {folder.name}\n{cells}\n")
    return header, netlist


def deck(title, header, netlist):
    return f"* {title}\n.include \"{header}\"\n.include \"{netlist}\"\nbody\n"


class Runner:
    def __init__(self, fail=False):
        self.calls = 0
        self.fail = fail
        self.lock = threading.Lock()

    def __call__(self, text, folder):
        with self.lock:
            self.calls += 1
        if self.fail:
            raise channel.RunError("ngspice failed")
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "conversion.sp").write_text(text)


def test_same_conversion_from_two_benches_runs_once(tmp_path, logic):
    first = inputs(tmp_path / "sweep_wide")
    second = inputs(tmp_path / "curvature")
    runner = Runner()
    one = channel.stored(deck("wide_27C", *first), first, tmp_path / "store", runner)
    two = channel.stored(deck("wide_27C_drawn", *second), second, tmp_path / "store", runner)
    assert one == two
    assert runner.calls == 1


def test_benches_at_once_share_one_run(tmp_path, logic):
    runner = Runner()
    folders = []

    def bench(name):
        header, netlist = inputs(tmp_path / name)
        folders.append(channel.stored(deck(name, header, netlist), (header, netlist), tmp_path / "store", runner))

    threads = [threading.Thread(target=bench, args=(f"bench{number}",)) for number in range(4)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert runner.calls == 1
    assert len(set(folders)) == 1


def test_other_netlist_or_logic_runs_again(tmp_path, logic):
    runner = Runner()
    first = inputs(tmp_path / "a")
    changed = inputs(tmp_path / "b", cells="cells with a planted fault")
    channel.stored(deck("x", *first), first, tmp_path / "store", runner)
    channel.stored(deck("x", *changed), changed, tmp_path / "store", runner)
    assert runner.calls == 2
    logic.write_bytes(b"logic two")
    channel.stored(deck("x", *first), first, tmp_path / "store", runner)
    assert runner.calls == 3


def test_other_deck_body_runs_again(tmp_path, logic):
    runner = Runner()
    header, netlist = inputs(tmp_path / "a")
    channel.stored(deck("x", header, netlist), (header, netlist), tmp_path / "store", runner)
    channel.stored(deck("x", header, netlist).replace("body", "other body"), (header, netlist), tmp_path / "store", runner)
    assert runner.calls == 2


def test_failed_run_leaves_no_result(tmp_path, logic):
    header, netlist = inputs(tmp_path / "a")
    with pytest.raises(channel.RunError):
        channel.stored(deck("x", header, netlist), (header, netlist), tmp_path / "store", Runner(fail=True))
    runner = Runner()
    channel.stored(deck("x", header, netlist), (header, netlist), tmp_path / "store", runner)
    assert runner.calls == 1


def test_deck_includes_of_extra_are_inputs():
    setting = channel.Setting(27.0, extra='.include "/some/where/tc2_zero.inc"')
    assert [str(path) for path in channel.included(setting)] == ["/some/where/tc2_zero.inc"]


def test_comment_lines_do_not_name_another_conversion(tmp_path, logic):
    runner = Runner()
    first = inputs(tmp_path / "sweep_wide")
    second = inputs(tmp_path / "curvature")
    second[1].write_text("* The cells of bench curvature\n  * an indented comment\ncells one\n")
    channel.stored(deck("x", *first), first, tmp_path / "store", runner)
    channel.stored(deck("x", *second), second, tmp_path / "store", runner)
    assert runner.calls == 1
