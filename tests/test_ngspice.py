# ------------------------------------------------------------------------------
#  test_ngspice.py    batch runs, failure detection and raw reading
# ------------------------------------------------------------------------------

import re
import shutil
import threading
from dataclasses import dataclass

import numpy as np
import pytest

from iffy import kit, measure, ngspice, raw

LADDER = """\
v1 in 0 pwl(0 0 1n 1)
r1 in mid 1k
c1 mid 0 1p
r2 mid out 1k
c2 out 0 1p
"""


def deck(title, circuit=LADDER, commands="tran 10p 5n\nwrite rc.raw"):
    return f"* {title}\n{circuit}.control\nset filetype=binary\n{commands}\nquit\n.endc\n.end\n"


@pytest.fixture(scope="module")
def ladder_raw(tmp_path_factory):
    """One good RC ladder run, kept for the reader tests."""
    folder = tmp_path_factory.mktemp("ladder")
    return ngspice.run(deck("rc ladder"), folder / "run", [("rc.raw", 5e-9)])[0]


# ------------------------------------------------------------------------------
#  Good runs
# ------------------------------------------------------------------------------

def test_good_run_writes_its_raw_file(ladder_raw):
    assert ladder_raw.name == "rc.raw"
    init = (ladder_raw.parent / ".spiceinit").read_text()
    assert init.startswith(kit.model_init().read_text())
    assert init.rstrip().endswith("set num_threads=1")


def test_reader_returns_lower_case_traces(ladder_raw):
    traces = raw.read(ladder_raw)
    assert set(traces) == {"time", "v(in)", "v(mid)", "v(out)", "i(v1)"}
    assert traces["time"][-1] == pytest.approx(5e-9)
    assert traces["v(in)"][-1] == pytest.approx(1.0)
    assert 0.0 < traces["v(out)"][-1] < traces["v(mid)"][-1] < 1.0


def test_reader_takes_named_traces_in_any_case(ladder_raw):
    assert set(raw.read(ladder_raw, ["TIME", "V(Out)"])) == {"time", "v(out)"}


def test_operating_point_needs_no_time_axis(tmp_path):
    text = deck("rc operating point", "v1 in 0 1\nr1 in out 1k\nr2 out 0 1k\n", "op\nwrite op.raw")
    path = ngspice.run(text, tmp_path / "run", [("op.raw", None)])[0]
    assert raw.read(path, ["v(out)"])["v(out)"][0] == pytest.approx(0.5)


# ------------------------------------------------------------------------------
#  Broken raw files
# ------------------------------------------------------------------------------

def test_missing_raw_file(tmp_path):
    with pytest.raises(raw.RawError, match="raw file missing"):
        raw.read(tmp_path / "absent.raw")


def test_raw_file_missing_a_trace(ladder_raw):
    with pytest.raises(raw.RawError, match=r"no trace v\(nowhere\)"):
        raw.read(ladder_raw, ["time", "v(nowhere)"])


def test_raw_file_cut_in_its_data(ladder_raw, tmp_path):
    data = ladder_raw.read_bytes()
    path = tmp_path / "cut.raw"
    path.write_bytes(data[:len(data) - 5])
    with pytest.raises(raw.RawError, match="unreadable"):
        raw.read(path)


def test_raw_file_cut_in_its_header(ladder_raw, tmp_path):
    data = ladder_raw.read_bytes()
    path = tmp_path / "cut.raw"
    path.write_bytes(data[:data.index(b"Variables:")])
    with pytest.raises(raw.RawError, match="header lists no trace"):
        raw.read(path)


def points_only(ladder_raw, tmp_path, count):
    """The ladder raw file cut to its first count points."""
    data = ladder_raw.read_bytes()
    header = data.index(b"Binary:\n") + len(b"Binary:\n")
    variables = int(re.search(rb"No\. Variables:\s*(\d+)", data)[1])
    head = re.sub(rb"No\. Points:\s*\d+", b"No. Points: %d" % count, data[:header])
    path = tmp_path / f"points_{count}.raw"
    path.write_bytes(head + data[header:header + count * variables * 8])
    return path


def test_raw_file_of_two_points_is_the_shortest_read(ladder_raw, tmp_path):
    time = raw.read(points_only(ladder_raw, tmp_path, 2))["time"]
    assert time.size == 2 and time[1] > time[0]
    with pytest.raises(raw.RawError, match="not strictly increasing"):
        raw.read(points_only(ladder_raw, tmp_path, 1))


def test_raw_file_with_time_going_back(ladder_raw, tmp_path):
    data = bytearray(ladder_raw.read_bytes())
    header = data.index(b"Binary:\n") + len(b"Binary:\n")
    variables = int(re.search(rb"No\. Variables:\s*(\d+)", data)[1])

    # the second point's time, a double, is set back before the first
    offset = header + variables * 8
    data[offset:offset + 8] = np.float64(-1.0).tobytes()
    path = tmp_path / "back.raw"
    path.write_bytes(bytes(data))
    with pytest.raises(raw.RawError, match="not strictly increasing"):
        raw.read(path)


# ------------------------------------------------------------------------------
#  Failed runs
# ------------------------------------------------------------------------------

def test_run_that_cannot_converge(tmp_path):
    circuit = "v1 in 0 1\nv2 in 0 2\nr1 in out 1k\nc1 out 0 1p\n"
    with pytest.raises(ngspice.SimulationError, match="timestep too small"):
        ngspice.run(deck("two sources in parallel", circuit), tmp_path / "run", [("rc.raw", 5e-9)])


def test_run_with_a_missing_include(tmp_path):
    circuit = '.include "/nonexistent/cells.sp"\n' + LADDER
    with pytest.raises(ngspice.SimulationError, match="exited with 1"):
        ngspice.run(deck("missing include", circuit), tmp_path / "run", [("rc.raw", 5e-9)])


def test_run_with_an_unknown_control_command(tmp_path):
    circuit = ".param rval=1k\nv1 in 0 pwl(0 0 1n 1)\nr1 in out 'rval'\nc1 out 0 1p\n"
    commands = "alterparm rval=2k\nreset\ntran 10p 5n\nwrite rc.raw"
    with pytest.raises(ngspice.SimulationError, match="alterparm: no such command"):
        ngspice.run(deck("misspelt alterparam", circuit, commands), tmp_path / "run", [("rc.raw", 5e-9)])


def test_run_with_an_element_line_ngspice_drops(tmp_path):
    circuit = LADDER.replace("r2 mid out 1k", "r2 mid out")
    with pytest.raises(ngspice.SimulationError, match="'r2 mid out' is not a valid resistor"):
        ngspice.run(deck("resistor without a value", circuit), tmp_path / "run", [("rc.raw", 5e-9)])


def test_run_that_writes_no_raw_file(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="raw file missing"):
        ngspice.run(deck("no write", commands="tran 10p 5n"), tmp_path / "run", [("rc.raw", 5e-9)])


def test_raw_file_ending_before_its_stop_time(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="before its stop time"):
        ngspice.run(deck("short run"), tmp_path / "run", [("rc.raw", 5.01e-9)])


def test_raw_file_ending_just_at_its_stop_time(tmp_path):
    assert ngspice.run(deck("exact run"), tmp_path / "run", [("rc.raw", 5e-9)])


def test_missing_simulator(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(ngspice.SimulationError, match="ngspice not found"):
        ngspice.run(deck("no simulator"), tmp_path / "run", [("rc.raw", 5e-9)])


def test_every_run_preloads_jemalloc(monkeypatch):
    monkeypatch.delenv("LD_PRELOAD", raising=False)
    assert ngspice.environment()["LD_PRELOAD"] == "libjemalloc.so.2"
    assert ngspice.environment()["OMP_NUM_THREADS"] == "1"

    # a library that the caller preloads stays, after jemalloc
    monkeypatch.setenv("LD_PRELOAD", "libother.so")
    assert ngspice.environment()["LD_PRELOAD"] == "libjemalloc.so.2 libother.so"


def test_ngspice_runs_with_jemalloc_mapped(tmp_path):
    # the script climbs from its shell to the ngspice process and counts its
    # mappings of jemalloc
    script = tmp_path / "maps.sh"
    script.write_text('p=$PPID\n'
                      'while [ "$(cat /proc/$p/comm)" != ngspice ]; do p=$(cut -d" " -f4 /proc/$p/stat); done\n'
                      'grep -c libjemalloc /proc/$p/maps > maps.txt\n')
    commands = f"tran 10p 5n\nwrite rc.raw\nshell sh {script}"
    ngspice.run(deck("preload", commands=commands), tmp_path / "run", [("rc.raw", 5e-9)])
    assert int((tmp_path / "run" / "maps.txt").read_text()) > 0


def test_missing_allocator(tmp_path, monkeypatch):
    ngspice.allocator.cache_clear()
    monkeypatch.setattr(ngspice.ctypes.util, "find_library", lambda name: None)
    try:
        with pytest.raises(ngspice.SimulationError, match="libjemalloc not found: install Debian's package libjemalloc2"):
            ngspice.run(deck("no allocator"), tmp_path / "run", [("rc.raw", 5e-9)])
    finally:
        ngspice.allocator.cache_clear()


# ------------------------------------------------------------------------------
#  Many-point runs
# ------------------------------------------------------------------------------

def final_output(point, traces):
    return traces["v(out)"][-1]


def test_run_points_reduces_and_deletes(tmp_path):
    points = [ngspice.Point("rc", 5e-9, {"load": 1e-12})]
    rows = ngspice.run_points(deck("rc ladder"), tmp_path / "run", points, final_output)
    assert 0.0 < rows[0] < 1.0
    assert not (tmp_path / "run" / "rc.raw").exists()

    ngspice.run_points(deck("rc ladder"), tmp_path / "run", points, final_output, keep=True)
    assert (tmp_path / "run" / "rc.raw").exists()


def test_run_points_names_the_failing_point(tmp_path):
    def reject(point, traces):
        raise ValueError("output never settled")

    points = [ngspice.Point("rc", 5e-9, {"slew": 1e-10, "load": 1e-12, "tmax": 1e-12})]
    with pytest.raises(ngspice.SimulationError, match=r"deck\.sp: point rc \{'slew': 1e-10, 'load': 1e-12\}: "
                                                      r"output never settled"):
        ngspice.run_points(deck("rc ladder"), tmp_path / "run", points, reject)


NAN, INF = float("nan"), float("inf")


@dataclass
class Outcome:
    passed: bool
    delay:  float


@pytest.mark.parametrize("row, key", [
    ({"cell_rise": 1e-11, "fall_energy": NAN}, r"fall_energy is nan"),
    ({"input_rise_charge": -INF, "slew": 1e-10}, r"input_rise_charge is -inf"),
    ({"sinks": {"n3": [1e-11, np.float64(NAN)]}}, r"sinks\.n3\[1\] is nan"),
    ({"table": np.array([[1.0, 2.0], [INF, 3.0]])}, r"table\[2\] is inf"),
    (((0, 1), INF), r"row\[1\] is inf"),
    (NAN, r"row is nan"),
    (Outcome(True, NAN), r"delay is nan"),
], ids=["dict", "negative infinity", "nested", "array", "tuple", "bare number", "dataclass"])
def test_run_points_refuses_a_row_that_is_not_finite(tmp_path, row, key):
    points = [ngspice.Point("rc", 5e-9, {"slew": 1e-10, "load": 1e-12})]
    with pytest.raises(ngspice.SimulationError,
                       match=rf"deck\.sp: point rc \{{'slew': 1e-10, 'load': 1e-12\}}: {key}, not finite"):
        ngspice.run_points(deck("rc ladder"), tmp_path / "run", points, lambda point, traces: row)


def test_run_points_keeps_a_finite_row_with_words_in_it(tmp_path):
    row = {"state": (0, 1), "edge": "rise", "first_rising": True, "when": None, "delay": [1e-11, -2e-12]}
    points = [ngspice.Point("rc", 5e-9, {})]
    assert ngspice.run_points(deck("rc ladder"), tmp_path / "run", points, lambda point, traces: row) == [row]


def test_run_points_stops_on_a_nan_in_a_supply_current(tmp_path):
    def supply_charge(point, traces):
        current = traces["i(v1)"].copy()
        current[len(current) // 2] = np.nan
        return {"charge": measure.charge(traces["time"], current, 0.0, 5e-9)}

    points = [ngspice.Point("rc", 5e-9, {"load": 1e-12})]
    with pytest.raises(ngspice.SimulationError, match=r"point rc \{'load': 1e-12\}: current holds a value"):
        ngspice.run_points(deck("rc ladder"), tmp_path / "run", points, supply_charge)


def test_point_of_two_runs_reads_them_as_one_record(tmp_path):
    # the second run charges through 3 kohm, and its time axis follows the first
    with ngspice.Session(SESSION_DECK, tmp_path / "run") as session:
        point = ngspice.Point("rc", 5e-9, {"load": 1e-12}, runs=2)
        assert point.raws == ["rc_run0.raw", "rc_run1.raw"]
        commands = point_commands("rc_run0", "1k") + point_commands("rc_run1", "3k")
        (record,) = session.run_points(commands, [point], lambda point, traces: traces)
        (first,) = session.run_points(point_commands("alone", "1k"),
                                      [ngspice.Point("alone", 5e-9)], lambda point, traces: traces)
    assert record["time"][-1] == pytest.approx(10e-9, rel=1e-9)
    assert np.all(np.diff(record["time"]) > 0.0)
    assert record["time"].size == 2 * first["time"].size - 1
    head = record["time"] <= 5e-9
    assert np.array_equal(record["v(out)"][head], first["v(out)"])
    assert record["v(out)"][-1] < first["v(out)"][-1]


def test_join_refuses_records_that_differ():
    first = {"time": np.array([0.0, 1.0, 2.0]), "v(out)": np.array([0.0, 0.5, 1.0])}
    joined = raw.join([first, {"time": np.array([0.0, 0.5, 1.0]), "v(out)": np.array([1.0, 0.7, 0.2])}])
    assert joined["time"].tolist() == [0.0, 1.0, 2.0, 2.5, 3.0]
    assert joined["v(out)"].tolist() == [0.0, 0.5, 1.0, 0.7, 0.2]

    with pytest.raises(raw.RawError, match="no record to join"):
        raw.join([])
    with pytest.raises(raw.RawError, match="has no time axis"):
        raw.join([{"v(out)": first["v(out)"]}, {"v(out)": first["v(out)"]}])
    with pytest.raises(raw.RawError, match=r"hold different traces: \['v\(in\)'\]"):
        raw.join([first, {**first, "v(in)": first["v(out)"]}])
    with pytest.raises(raw.RawError, match="starts at 1e-12 s, not at zero"):
        raw.join([first, {"time": np.array([1e-12, 1.0]), "v(out)": np.array([1.0, 0.0])}])


def test_run_points_needs_every_run_of_a_point():
    points = [ngspice.Point("rc", 5e-9, {}, runs=2)]
    with pytest.raises(ngspice.SimulationError, match="deck.sp: 1 raw files for 2 runs"):
        ngspice.reduce_points("deck.sp", points, ["rc_run0.raw"], final_output, keep=True)


def test_pool_keeps_job_order():
    assert ngspice.pool_map(abs, [(-3,), (1,), (-2,)], count=2) == [3, 1, 2]
    assert ngspice.pool_map(abs, [(-3,), (1,)], count=1) == [3, 1]


# ------------------------------------------------------------------------------
#  Sessions
# ------------------------------------------------------------------------------

PARAM_LADDER = ".param rval=1k\nv1 in 0 pwl(0 0 1n 1)\nr1 in out 'rval'\nc1 out 0 1p\n"
SESSION_DECK = f"* session ladder\n{PARAM_LADDER}.control\nset filetype=binary\n.endc\n.end\n"


def point_commands(name, resistance):
    return [f"alterparam rval={resistance}", "reset", "tran 10p 5n", f"write {name}.raw", "destroy all"]


def test_session_keeps_its_circuit_between_batches(tmp_path):
    with ngspice.Session(SESSION_DECK, tmp_path / "run") as session:
        fast = session.run_points(point_commands("a", "1k"), [ngspice.Point("a", 5e-9)], final_output)
        slow = session.run_points(point_commands("b", "2k"), [ngspice.Point("b", 5e-9)], final_output)
        again = session.run_points(point_commands("a", "1k"), [ngspice.Point("a", 5e-9)], final_output)
    assert 0.0 < slow[0] < fast[0] < 1.0
    assert again == fast
    log = (tmp_path / "run" / "ngspice.log").read_text()
    assert log.count("\n@@ batch") == 4


def test_session_takes_a_batch_longer_than_the_pipe(tmp_path):
    # 20,000 commands of about 40 characters, each answered by a line, pass the 64 kB pipe both ways
    commands = [f"echo answer {index:06d} of a long batch" for index in range(20000)]
    found = []
    session = ngspice.Session(SESSION_DECK, tmp_path / "run")
    worker = threading.Thread(target=lambda: found.append(session.batch(commands)), daemon=True)
    worker.start()
    worker.join(timeout=120)
    blocked = worker.is_alive()
    if blocked:
        session.process.kill()
    session.close()
    assert not blocked, "the session blocked on a batch longer than the pipe"
    answers = [line for line in found[0].splitlines() if line.startswith("answer ")]
    assert answers[0] == "answer 000000 of a long batch"
    assert len(answers) == 20000


def test_session_matches_a_batch_run(tmp_path):
    text = deck("ladder", PARAM_LADDER, "\n".join(point_commands("rc", "2k")))
    batch = ngspice.run_points(text, tmp_path / "batch", [ngspice.Point("rc", 5e-9)], final_output)
    with ngspice.Session(SESSION_DECK, tmp_path / "run") as session:
        piped = session.run_points(point_commands("rc", "2k"), [ngspice.Point("rc", 5e-9)], final_output)
    assert piped == batch


def test_session_names_the_batch_with_an_unknown_command(tmp_path):
    with ngspice.Session(SESSION_DECK, tmp_path / "run") as session:
        session.run_points(point_commands("a", "1k"), [ngspice.Point("a", 5e-9)], final_output)
        with pytest.raises(ngspice.SimulationError, match="alterparm: no such command"):
            session.run(["alterparm rval=2k", "reset", "tran 10p 5n", "write b.raw"], [("b.raw", 5e-9)])


def test_session_with_a_missing_include_fails_at_load(tmp_path):
    text = SESSION_DECK.replace(".param", '.include "/nonexistent/cells.sp"\n.param')
    with pytest.raises(ngspice.SimulationError, match="deck.sp: ngspice"):
        ngspice.Session(text, tmp_path / "run")


def test_session_that_ngspice_leaves_mid_batch(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="exited with 0 in batch 2"):
        with ngspice.Session(SESSION_DECK, tmp_path / "run") as session:
            session.run(["tran 10p 5n", "quit", "write rc.raw"], [("rc.raw", 5e-9)])


def test_session_deck_that_quits_is_refused(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="must not quit"):
        ngspice.Session(deck("batch deck"), tmp_path / "run")


def test_session_does_not_take_a_stale_raw_file(tmp_path):
    with ngspice.Session(SESSION_DECK, tmp_path / "run") as session:
        session.run(point_commands("rc", "1k"), [("rc.raw", 5e-9)])
        with pytest.raises(ngspice.SimulationError, match="raw file missing"):
            session.run(["alterparam rval=2k", "reset", "tran 10p 5n"], [("rc.raw", 5e-9)])


def test_session_raw_file_ending_before_its_stop_time(tmp_path):
    with ngspice.Session(SESSION_DECK, tmp_path / "run") as session:
        with pytest.raises(ngspice.SimulationError, match="before its stop time"):
            session.run(point_commands("rc", "1k"), [("rc.raw", 5.01e-9)])


def test_session_that_cannot_converge(tmp_path):
    text = SESSION_DECK.replace(".param rval=1k\n", ".param rval=1k\nv2 in 0 2\n")
    with ngspice.Session(text, tmp_path / "run") as session:
        with pytest.raises(ngspice.SimulationError, match="timestep too small"):
            session.run(point_commands("rc", "1k"), [("rc.raw", 5e-9)])


def test_thread_map_keeps_job_order():
    assert ngspice.thread_map(abs, [(-3,), (1,), (-2,)]) == [3, 1, 2]
