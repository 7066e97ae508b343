# =============================================================================
# tests/test_transient.py  Segmented transient: sources, raw files, restarts
# =============================================================================
import numpy as np
import pytest

from measure import MeasureError
from measure import transient


# -----------------------------------------------------------------------------
# Numbers and sources
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [
    ("100n", 100e-9), ("2.5u", 2.5e-6), ("1e-9", 1e-9), ("3meg", 3e6), ("0", 0.0), ("10ns", 10e-9),
])
def test_numbers(text, value):
    assert transient.number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["{t0}", "abc", ""])
def test_numbers_that_are_not_plain_fail(text):
    with pytest.raises(MeasureError, match="plain SPICE number"):
        transient.number(text)


def test_pulse_becomes_pwl():
    points = transient.pulse_points(["0", "{vdd}", "100n", "1n", "2n", "47n", "100n"], 250e-9)
    times = [time for time, _ in points]
    assert times == pytest.approx([0, 100e-9, 101e-9, 148e-9, 150e-9, 200e-9, 201e-9, 248e-9, 250e-9])
    assert [value for _, value in points][:3] == ["0", "0", "vdd"]


def test_pulse_without_edges_fails():
    with pytest.raises(MeasureError, match="edges"):
        transient.pulse_points(["0", "1", "0", "0", "1n", "10n", "20n"], 1e-6)


def test_shift_inside_an_edge_interpolates():
    points = [(0.0, "0"), (10e-9, "0"), (12e-9, "vdd"), (20e-9, "vdd")]
    assert transient.shifted(points, 11.5e-9) == [
        (0.0, "{(0) + ((vdd) - (0)) * 0.75}"), (pytest.approx(0.5e-9), "{vdd}"), (pytest.approx(8.5e-9), "{vdd}")]


def test_shift_past_the_last_point_holds_its_value():
    assert transient.shifted([(0.0, "1"), (5e-9, "2")], 8e-9) == [(0.0, "{2}")]


def test_shift_sources_rewrites_only_time_sources():
    lines = ["vdd vdd 0 {vdd}", "ven en 0 pwl(0 0 100n 0 101n {vdd})", "r1 a b 1k"]
    shifted = transient.shift_sources(lines, 100.5e-9, 1e-6)
    assert shifted[0] == "vdd vdd 0 {vdd}" and shifted[2] == "r1 a b 1k"
    assert shifted[1] == "ven en 0 pwl(0 {(0) + ((vdd) - (0)) * 0.5} 5e-10 {vdd})"


def test_pulse_source_shifted_by_a_whole_period_is_unchanged_in_shape():
    line = ["vclk clk 0 pulse(0 1 100n 1n 1n 49n 100n)"]
    once = transient.shift_sources(line, 300e-9, 1e-6)[0]
    values = once[once.index("(") + 1:-1].split()
    times = [float(word) for word in values[0::2]]
    assert times[:5] == pytest.approx([0, 0, 1e-9, 50e-9, 51e-9])


def test_repeated_pwl_is_expanded_up_to_the_stop():
    line = ["vclk clk 0 pwl(0 0 100n 0 100.5n {vdd/2} 101n {vdd} 150n {vdd} 150.5n {vdd/2} 151n 0 200n 0) r=100n"]
    once = transient.shift_sources(line, 345e-9, 500e-9)[0]
    assert once.startswith("vclk clk 0 pwl(0 {vdd} ")
    words = once[once.index("(") + 1:-1].split()
    times = [float(word) for word in words[0::2]]
    values = words[1::2]
    assert times[1:5] == pytest.approx([5e-9, 5.5e-9, 6e-9, 55e-9])
    assert values[1:5] == ["{vdd}", "{vdd/2}", "{0}", "{0}"]
    assert times[-1] >= 150e-9 and np.all(np.diff(times) >= 0)


def test_repeated_pwl_that_jumps_at_its_repeat_fails():
    with pytest.raises(MeasureError, match="repeat"):
        transient.shift_sources(["vclk clk 0 pwl(0 0 100n 1 200n 0) r=100n"], 10e-9, 1e-6)


def test_unshiftable_source_fails():
    with pytest.raises(MeasureError, match="cannot shift"):
        transient.shift_sources(["vin in 0 sin(0 1 1meg)"], 1e-9, 1e-6)


def test_falling_pwl_times_fail():
    with pytest.raises(MeasureError, match="must not fall"):
        transient.shift_sources(["vin in 0 pwl(0 0 10n 1 5n 0)"], 1e-9, 1e-6)


# -----------------------------------------------------------------------------
# Raw files and restart points
# -----------------------------------------------------------------------------

def write_raw(path, names, data, points=None):
    header = [
        "Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
        f"No. Variables: {len(names)}", f"No. Points: {points if points is not None else len(data)}", "Variables:",
    ] + [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)] + ["Binary:"]
    path.write_bytes(("\n".join(header) + "\n").encode() + np.asarray(data, dtype="<f8").tobytes())
    return path


def test_raw_round_trip_and_restart_point(tmp_path):
    names = ["time", "v(a)", "v(x1.b)", "v(n.x1.m1.nsg13_lv_nmos#si)", "i(vdd)"]
    data = [[0.0, 0.1, 0.2, 0.3, -1e-6], [1e-9, 0.4, 0.5, 0.6, -2e-6]]
    raw = transient.read_raw(write_raw(tmp_path / "a.raw", names, data))
    assert raw.column("V(A)") == pytest.approx([0.1, 0.4])
    assert transient.initial_conditions(raw) == [".ic v(a)=0.4", ".ic v(x1.b)=0.5"]


def test_restart_point_with_nan_fails(tmp_path):
    raw = transient.read_raw(write_raw(tmp_path / "a.raw", ["time", "v(a)"], [[0.0, 0.1], [1e-9, np.nan]]))
    with pytest.raises(MeasureError, match="not finite"):
        transient.initial_conditions(raw)


def test_short_raw_fails(tmp_path):
    path = write_raw(tmp_path / "a.raw", ["time", "v(a)"], [[0.0, 0.1], [1e-9, 0.2]], points=3)
    with pytest.raises(MeasureError, match="ends early"):
        transient.read_raw(path)


def test_text_instead_of_raw_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text("time v(a)\n0 1\n")
    with pytest.raises(MeasureError, match="not a binary raw"):
        transient.read_raw(path)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(MeasureError, match="no raw file"):
        transient.read_raw(tmp_path / "none.raw")


# -----------------------------------------------------------------------------
# Deck plan
# -----------------------------------------------------------------------------

DECK = """title line
.include spice/top.spice
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 50n 0 51n {vdd})
.options method=gear
.control
save v(a)
tran 0.5n 3610n 0 1n
wrdata out.txt v(a)
+ i(vdd)
.endc
.end
"""


def test_plan_reads_tran_and_vectors():
    plan = transient.plan(DECK)
    assert plan.stop == pytest.approx(3.61e-6) and plan.maximum == pytest.approx(1e-9)
    assert plan.vectors == ["v(a)", "i(vdd)"]
    assert plan.circuit[0] == ".include spice/top.spice" and ".options method=gear" in plan.circuit


def test_plan_without_tran_fails():
    with pytest.raises(MeasureError, match="tran"):
        transient.plan(DECK.replace("tran 0.5n 3610n 0 1n", "op"))


def test_plan_reads_bench_parts_in_place(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "parts.inc").write_text(
        "* shared part\nven en 0 pwl(0 0 50n 0 51n {vdd})\n.include spice/top.spice\n"
        ".control\nwrdata out.txt v(a)\n.endc\n")
    deck = "title line\nvin in 0 pwl(0 0 1u 1)\n.control\ntran 0.5n 2u 0 1n\n.endc\n.include benches/parts.inc\n.end\n"
    plan = transient.plan(deck, tmp_path)
    assert plan.vectors == ["v(a)"] and plan.stop == pytest.approx(2e-6)
    assert ".include spice/top.spice" in plan.circuit
    assert transient.driven_nodes(plan.circuit) == {"in", "en"}
    shifted = transient.shift_sources(plan.circuit, 100e-9, plan.stop)
    assert "ven en 0 pwl(0 {vdd})" in shifted


def test_plan_with_a_missing_bench_part_fails(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        transient.plan(DECK + ".include benches/absent.inc\n", tmp_path)


def test_plan_with_parts_that_include_each_other_fails(tmp_path):
    (tmp_path / "loop.inc").write_text(".include loop.inc\n")
    with pytest.raises(MeasureError, match="nested"):
        transient.plan(DECK + ".include loop.inc\n", tmp_path)


def test_segment_deck_holds_the_restart_point():
    plan = transient.plan(DECK)
    text = transient.deck_text(plan, "h.spice", "c.spice", 100e-9, 104e-9, 10e-12, [".ic v(a)=0.4"])
    assert "tran 5e-10 4e-09 0 1e-11" in text
    assert ".ic v(a)=0.4" in text and "save all" in text
    assert "ven en 0 pwl(0 {vdd})" in text


def test_segment_deck_writes_its_length_in_full():
    plan = transient.plan(DECK)
    text = transient.deck_text(plan, "h.spice", "c.spice", 2302.4166e-9, 3160e-9, 1e-9, [])
    assert "tran 5e-10 8.575834e-07 0 1e-09" in text


# -----------------------------------------------------------------------------
# Restarts
# -----------------------------------------------------------------------------

def fake_segments(monkeypatch, outcomes):
    """Replace ngspice by segments that reach the given times; records each deck."""
    decks = []

    def run_segment(folder, index, text):
        decks.append(text)
        start = float(text.split("segment from ")[1].split(" ns")[0]) * 1e-9
        length = float(text.split("\ntran ")[1].split()[1])
        reached, stopped = outcomes(start, start + length) if callable(outcomes) else outcomes[index]
        times = np.linspace(0.0, reached - start, 5)
        names = ["time", "v(a)", "i(vdd)"]
        data = np.column_stack([times, 0.5 + 0 * times, -1e-6 + 0 * times])
        return transient.Raw(names, data), stopped

    monkeypatch.setattr(transient, "run_segment", run_segment)
    return decks


def write_deck(tmp_path):
    path = tmp_path / "deck.sp"
    path.write_text(DECK.replace("3610n", "100n"))
    return path


def test_stop_restarts_before_the_stop_at_the_finer_step_then_continues(tmp_path, monkeypatch):
    decks = fake_segments(monkeypatch, [(40e-9, True), (34e-9, False), (100e-9, False)])
    restarts, segments = transient.run(write_deck(tmp_path), tmp_path / "out.txt", tmp_path, "h", "c")
    assert restarts == [pytest.approx(40e-9)] and segments == 3
    # the fake segment has points every 10 ns, so the last one at least 2 ns
    # before the stop at 40 ns is at 30 ns
    assert "segment from 30.0000 ns" in decks[1]
    assert "0 1e-11" in decks[1] and "tran 5e-10 4e-09" in decks[1]
    assert "segment from 34.0000 ns" in decks[2]
    assert "0 1e-09" in decks[2] and ".ic v(a)=0.5" in decks[2]
    table = np.loadtxt(tmp_path / "out.txt", skiprows=1)
    assert table[-1, 0] == pytest.approx(100e-9)
    assert np.all(np.diff(table[:, 0]) > 0)
    assert not np.any((table[:, 0] > 30.5e-9) & (table[:, 0] < 30.9e-9))


def test_stop_soon_after_a_start_restarts_from_that_start(tmp_path, monkeypatch):
    decks = fake_segments(monkeypatch, [(1e-9, True), (4e-9, False), (100e-9, False)])
    restarts, _ = transient.run(write_deck(tmp_path), tmp_path / "out.txt", tmp_path, "h", "c")
    assert restarts == [pytest.approx(1e-9)] and "segment from 0.0000 ns" in decks[1]


def test_segments_are_cut_at_their_length_and_leave_driven_nodes_free(tmp_path, monkeypatch):
    decks = fake_segments(monkeypatch, [(30e-9, False), (60e-9, False), (90e-9, False), (100e-9, False)])
    restarts, segments = transient.run(write_deck(tmp_path), tmp_path / "out.txt", tmp_path, "h", "c", 30e-9)
    assert restarts == [] and segments == 4
    assert ["tran 5e-10 3e-08 0 1e-09" in deck for deck in decks] == [True, True, True, False]
    assert "tran 5e-10 1e-08 0 1e-09" in decks[3]
    assert ".ic v(a)=0.5" in decks[1] and ".ic" not in decks[0]
    assert "v(vdd)" not in decks[1]


def test_driven_nodes_are_the_top_level_source_nodes():
    lines = ["vdd vdd 0 {vdd}", "vclk clk 0 pwl(0 0 1n 1) r=0", ".subckt inner a b", "vx a b 0", ".ends",
             "vsense x.in y 0", "r1 a b 1k"]
    assert transient.driven_nodes(lines) == {"vdd", "clk", "x.in", "y"}


def test_driven_node_gets_no_initial_condition(tmp_path):
    raw = transient.read_raw(write_raw(tmp_path / "a.raw", ["time", "v(vdd)", "v(a)"], [[0.0, 1.2, 0.1], [1e-9, 1.2, 0.4]]))
    assert transient.initial_conditions(raw, driven={"vdd"}) == [".ic v(a)=0.4"]


def test_second_stop_at_the_finer_step_fails(tmp_path, monkeypatch):
    fake_segments(monkeypatch, [(40e-9, True), (31e-9, True)])
    with pytest.raises(MeasureError, match="finer step stopped again"):
        transient.run(write_deck(tmp_path), tmp_path / "out.txt", tmp_path, "h", "c")


def test_segment_that_ends_at_its_written_stop_is_whole(tmp_path, monkeypatch):
    fake_segments(monkeypatch, [(40.0043e-9, True), (34.0043e-9, False), (100e-9 - 1e-16, False)])
    restarts, _ = transient.run(write_deck(tmp_path), tmp_path / "out.txt", tmp_path, "h", "c")
    assert restarts == [pytest.approx(40.0043e-9)]


def test_early_end_without_a_stop_message_fails(tmp_path, monkeypatch):
    fake_segments(monkeypatch, [(40e-9, False)])
    with pytest.raises(MeasureError, match="without a stop message"):
        transient.run(write_deck(tmp_path), tmp_path / "out.txt", tmp_path, "h", "c")


def test_restarts_are_limited_by_count(tmp_path, monkeypatch):
    # every run at its own step stops 3 ns in, every finer one goes through
    def outcome(start, stop):
        fine = stop - start < 5e-9
        return (stop, False) if fine else (start + 3e-9, True)

    decks = fake_segments(monkeypatch, outcome)
    deck = tmp_path / "long.sp"
    deck.write_text(DECK.replace("3610n", "1000n"))
    with pytest.raises(MeasureError, match=f"after {transient.MOST_RESTARTS} restarts"):
        transient.run(deck, tmp_path / "out.txt", tmp_path, "h", "c")
    assert len(decks) == 2 * transient.MOST_RESTARTS + 1