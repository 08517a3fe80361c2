# ------------------------------------------------------------------------
# test_reduce_netlist.py  the netlist reducer of tools/reduce_netlist.py
# ------------------------------------------------------------------------
import pathlib
import sys
import threading

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import reduce_netlist  # noqa: E402

HEAD = ".subckt dco OUT VDD VSS"
TAIL = ".ends"


def netlist(*devices):
    return "\n".join(["* a comment", HEAD, *devices, TAIL]) + "\n"


# ------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------
def test_split_gives_head_devices_and_tail():
    head, devices, tail = reduce_netlist.split(netlist("C1 OUT 0 1f", "X1 OUT VDD dev"))
    assert (head, devices, tail) == (HEAD, ["C1 OUT 0 1f", "X1 OUT VDD dev"], TAIL)


def test_split_joins_continuation_lines():
    _, devices, _ = reduce_netlist.split(netlist("X1 OUT VDD dev", "+ w=1 l=0.35", "C1 OUT 0 1f"))
    assert devices == ["X1 OUT VDD dev  w=1 l=0.35", "C1 OUT 0 1f"]


@pytest.mark.parametrize("text", [
    "",
    "+ more\n" + netlist("C1 OUT 0 1f"),
    netlist("C1 OUT 0 1f") + netlist("C2 OUT 0 1f"),
    netlist("C1 OUT 0 1f", ".include other.spice"),
    "C0 OUT 0 1f\n" + netlist("C1 OUT 0 1f"),
    netlist("C1 OUT 0 1f") + "C9 OUT 0 1f\n",
    HEAD + "\nC1 OUT 0 1f\n",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(reduce_netlist.ReduceError):
        reduce_netlist.split(text)


@pytest.mark.parametrize("count", [0, 2])
def test_a_testbench_without_exactly_one_nodeset_fails(count):
    with pytest.raises(reduce_netlist.ReduceError, match="nodeset"):
        reduce_netlist.without_nodeset("* bench\n" + ".nodeset v(n1)=1\n" * count)


def test_trial_bench_has_no_nodeset(tmp_path):
    bench = reduce_netlist.bench(tmp_path / "header.spice", tmp_path / "netlist.spice", 1.2,
                                 reduce_netlist.CONTROL)
    assert ".nodeset" not in bench
    assert "XDCO" in bench and "when v(out)=0.6 rise=3" in bench
    assert bench.endswith(".end\n")


# ------------------------------------------------------------------------
# Trial
# ------------------------------------------------------------------------
MESSAGE = "out of range for cosh"
OPERATING_POINT = f"Error: -2354.12 {MESSAGE}\n"
RUNNING = OPERATING_POINT + "first               =  2.1e-09\nsecond              =  4.4e-09\n"


def trial(tmp_path, monkeypatch, operating_point, transient):
    def run(self, folder, netlist, control):
        return operating_point if control == reduce_netlist.OPERATING_POINT else transient
    monkeypatch.setattr(reduce_netlist.Trial, "run", run)
    return reduce_netlist.Trial(HEAD, TAIL, tmp_path / "header", 1.2, MESSAGE, tmp_path)


def test_trial_holds_with_the_message_and_a_running_ring(tmp_path, monkeypatch):
    assert trial(tmp_path, monkeypatch, OPERATING_POINT, RUNNING).holds(["C1 OUT 0 1f"], 0)


@pytest.mark.parametrize("operating_point, transient", [
    ("", RUNNING),
    (OPERATING_POINT, RUNNING.replace(MESSAGE, "out of range for sinh")),
    (OPERATING_POINT, RUNNING + "Warning: singular matrix:  check node xdco.n9\n"),
    (OPERATING_POINT, RUNNING + "Error: -0.51 out of range for sqrt\n"),
    (OPERATING_POINT, RUNNING.replace("4.4e-09", "1.0e-09")),
    (OPERATING_POINT, RUNNING.replace("4.4e-09", "failed")),
    (OPERATING_POINT, OPERATING_POINT),
])
def test_trial_fails_without_the_message_a_clean_run_or_a_ring(tmp_path, monkeypatch,
                                                              operating_point, transient):
    assert not trial(tmp_path, monkeypatch, operating_point, transient).holds(["C1 OUT 0 1f"], 0)


# ------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------
def needs(*wanted):
    """A predicate that holds where every wanted line is kept."""
    calls = []

    def holds(lines, worker):
        calls.append(worker)
        return set(wanted) <= set(lines)
    return holds, calls


@pytest.mark.parametrize("wanted", [(3,), (0, 19), (19, 0), (7, 8, 12)])
@pytest.mark.parametrize("workers", [1, 3, 8])
def test_search_keeps_exactly_the_lines_needed(wanted, workers):
    holds, calls = needs(*wanted)
    assert reduce_netlist.reduce(list(range(20)), holds, workers) == sorted(wanted)
    assert set(calls) <= set(range(workers))


def test_search_gives_the_same_lines_on_any_number_of_workers():
    # Either of two pairs will do; the first found in line order is kept.
    def holds(lines, worker):
        return {2, 15} <= set(lines) or {5, 9} <= set(lines)
    results = {tuple(reduce_netlist.reduce(list(range(20)), holds, workers))
               for workers in (1, 2, 5, 16)}
    assert len(results) == 1


def test_search_calls_back_at_each_deletion():
    holds, _ = needs(4)
    seen = []
    kept = reduce_netlist.reduce(list(range(10)), holds, 2, seen.append)
    assert seen and seen[-1] == kept == [4]
    assert all(len(later) < len(earlier) for earlier, later in zip(seen, seen[1:]))


def test_workers_never_share_a_folder():
    busy, clash = set(), []
    lock = threading.Lock()

    def holds(lines, worker):
        with lock:
            if worker in busy:
                clash.append(worker)
            busy.add(worker)
        threading.Event().wait(0.001)
        with lock:
            busy.discard(worker)
        return 6 in lines
    reduce_netlist.reduce(list(range(40)), holds, 4)
    assert not clash


def test_search_fails_where_the_whole_does_not_hold():
    with pytest.raises(reduce_netlist.ReduceError, match="whole netlist"):
        reduce_netlist.reduce(list(range(5)), lambda lines, worker: False, 2)


def test_search_fails_without_a_worker():
    with pytest.raises(reduce_netlist.ReduceError, match="worker"):
        reduce_netlist.reduce(list(range(5)), lambda lines, worker: True, 0)


# ------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------
def test_command_line_fails_on_a_garbled_or_missing_netlist(tmp_path, capsys):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("+ more\n" + netlist("C1 OUT 0 1f"))
    for path in (garbled, tmp_path / "missing.spice"):
        with pytest.raises(SystemExit) as stop:
            reduce_netlist.main([str(path), str(tmp_path / "header"), str(tmp_path / "out"),
                                 "--message", "cosh"])
        assert "reduce_netlist.py:" in str(stop.value.code)
    assert not (tmp_path / "out").exists()
