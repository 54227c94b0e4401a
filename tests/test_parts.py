"""Tests for benches/parts.py, which cuts a bench deck into parts."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import parts  # noqa: E402
from parts import PartsError  # noqa: E402


def test_foreach_is_written_out():
    control = ["foreach q 0 1", "foreach c 0 31", "alterparam quad=$q", "alterparam code=$c",
               "wrdata range_q{$q}_c{$c}.txt ref out", "end", "end"]
    lines = parts.unroll(control)
    assert lines[:3] == ["alterparam quad=0", "alterparam code=0", "wrdata range_q0_c0.txt ref out"]
    assert lines[-1] == "wrdata range_q1_c31.txt ref out"
    assert len(lines) == 12


def test_foreach_does_not_touch_longer_names():
    assert parts.unroll(["foreach a 200", "alterparam drive=$a/1000 amp=$ab", "end"]) == ["alterparam drive=200/1000 amp=$ab"]


@pytest.mark.parametrize("line", ["while x < 2", "repeat 3", "if 1"])
def test_other_loops_are_refused(line):
    with pytest.raises(PartsError):
        parts.unroll([line, "end"])


def test_unclosed_foreach_is_refused():
    with pytest.raises(PartsError):
        parts.unroll(["foreach c 0 31", "tran 1p 1n"])


def test_states_carry_earlier_alterparams():
    control = ["set wr_singlescale", "save out_p",
               "alterparam code=0", "alterparam step_at=0.5n", "reset", "tran 1p 10n 0 1p", "wrdata up.txt out",
               "alterparam code=31", "reset", "tran 1p 10n 0 1p", "wrdata down.txt out"]
    preamble, found = parts.states(control)
    assert preamble == ["set wr_singlescale", "save out_p"]
    assert found[0][1] == []
    assert found[1][1] == ["alterparam code=0", "alterparam step_at=0.5n"]
    assert found[1][0][0] == "alterparam code=31"


def test_alter_is_refused():
    with pytest.raises(PartsError):
        parts.states(["alter vcode0 dc=1", "tran 1p 1n", "wrdata a.txt out"])


def test_control_without_files_is_refused():
    with pytest.raises(PartsError):
        parts.states(["tran 1p 1n"])


def test_cost_counts_timepoints_and_resets():
    assert parts.cost(["reset", "tran 1p 0.85n 0 1p"]) == pytest.approx(parts.RESET_COST + 850)
    assert parts.cost(["tran 0.1n 24n 0 0.2n"]) == pytest.approx(120)


def test_share_balances_and_keeps_order():
    found = [([f"tran 1p {stop}n 0 1p"], []) for stop in (10, 1, 1, 10, 1, 1)]
    shares = parts.share(found, 2)
    assert sorted(index for chosen in shares for index in chosen) == list(range(6))
    assert all(chosen == sorted(chosen) for chosen in shares)
    assert sorted(sum(parts.cost(found[index][0]) for index in chosen) for chosen in shares) == [12000, 12000]


def test_share_makes_no_empty_part():
    assert len(parts.share([(["tran 1p 1n"], [])], 4)) == 1


def test_cells_of_the_netlist_are_left_out(tmp_path):
    chain = tmp_path / "chain.spice"
    chain.write_text("* chain\n.subckt core a b\nR1 a b 1\n.ends core\n.subckt top a\nx1 a 0 core\n.ends top\n"
                     "V1 a 0 1\n+ ac 1\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("TITLE\n.include chain.spice\n.control\ntran 1p 1n\nwrdata a.txt v(a)\n.endc\n.end\n")
    netlist, control = parts.split_deck(list(parts.deck_lines(str(deck))), {"core"})
    assert netlist == [".subckt top a", "x1 a 0 core", ".ends top", "V1 a 0 1 ac 1"]
    assert control == ["tran 1p 1n", "wrdata a.txt v(a)"]


def test_log_failures():
    parts.check("part1", 0, "Doing analysis at TEMP = 27.000000\nNo. of Data Rows : 858\n")
    for text in ("Doing analysis at TEMP = 27\nError: no such vector xdut.x\n",
                 "Doing analysis at TEMP = 27\nNote: Transient op started\n",
                 "Doing analysis at TEMP = 27\ndoAnalyses: TRAN:  Timestep too small\n",
                 "nothing ran\n"):
        with pytest.raises(PartsError):
            parts.check("part1", 0, text)
    with pytest.raises(PartsError):
        parts.check("part1", 1, "Doing analysis at TEMP = 27\n")


def test_state_logs_and_failed_states():
    text = "\n".join([
        "Circuit: part", "parts_state 0 begin", "Doing analysis at TEMP = 27.000000", "No. of Data Rows : 9",
        "parts_state 0 end", "parts_state 5 begin", "Doing analysis at TEMP = 27.000000",
        "Note: Transient op started", "parts_state 5 end", "parts_state 7 begin", "Doing analysis at TEMP = 27.000000",
        "parts_state 7 end", "Error: incomplete or empty netlist", "parts_state 9 begin", "Doing analysis at TEMP = 27"])
    logs, outside = parts.state_logs(text)
    assert sorted(logs) == [0, 5, 7]
    assert outside == "Circuit: part"
    # state 5 failed, 7 is followed by an error, 9 never ended
    assert parts.failed_states("part1", [0, 5, 7, 9], text) == [5, 7, 9]
    assert parts.failed_states("part1", [0], "parts_state 0 begin\nDoing analysis at TEMP = 27\nparts_state 0 end") == []


def test_failure_before_states_fails_the_part():
    with pytest.raises(PartsError):
        parts.failed_states("part1", [0], "no such command\nparts_state 0 begin\nDoing analysis at TEMP = 27\nparts_state 0 end")


def test_clean_states_at_the_wrong_temperature(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    with pytest.raises(PartsError):
        parts.failed_states("part1", [0], "parts_state 0 begin\nDoing analysis at TEMP = 27\nparts_state 0 end")


def test_part_deck_marks_states_and_solver(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/n.spice")
    found = [(3, (["tran 1p 1n", "wrdata a.txt v(a)"], ["alterparam code=3"]))]
    path = parts.write_part(str(tmp_path), "b_part1", "title", ["R1 a 0 1"], [], ["set x"], found, parts.FAST)
    lines = open(path).read().split("\n")
    assert lines[1:3] == [".include /h.spice", parts.FAST[0]]
    body = lines[lines.index("set x") + 1:lines.index(".endc")]
    assert body == ["echo parts_state 3 begin", "alterparam code=3", "tran 1p 1n", "wrdata a.txt v(a)", "echo parts_state 3 end"]


def test_seed_lines_stop_at_the_transient():
    state = ["alterparam code=3", "reset", "tran 1p 1n 0 1p", "let a = v(x)", "wrdata a.txt a"]
    assert parts.seed_lines(state, "s3.op") == ["alterparam code=3", "reset", "op", "wrnodev s3.op"]
    with pytest.raises(PartsError):
        parts.seed_lines(["reset", "op", "wrdata a.txt a"], "s3.op")


def test_seed_files_match_no_data_pattern():
    for pattern in (parts.SEED_OUT, parts.SEED_DECK):
        name = pattern.format(bench="stress", index=4)
        assert not name.endswith(".txt") and not name.endswith(".sp")


def test_nodesets_from_written_node_voltages(tmp_path):
    source, target = tmp_path / "s.op", tmp_path / "s.nodeset"
    assert not parts.nodesets(str(source), str(target))
    source.write_text("* Intermediate Transient Solution\n* Recorded at simulation time: 0\n")
    assert not parts.nodesets(str(source), str(target))
    source.write_text("* Intermediate Transient Solution\n.ic v(vcc) = 1.5\n.ic v(xdut.vtune) = 2.233\n")
    assert parts.nodesets(str(source), str(target))
    assert target.read_text().split("\n")[1:3] == [".nodeset v(vcc) = 1.5", ".nodeset v(xdut.vtune) = 2.233"]


def test_seeded_deck_starts_from_its_nodesets(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/n.spice")
    found = [(5, (["tran 1p 1n", "wrdata a.txt v(a)"], []))]
    solver = [*parts.FAST, *parts.SEEDED, ".include /f/b_seed5.nodeset"]
    path = parts.write_part(str(tmp_path), "b_state5", "title", ["R1 a 0 1"], [], [], found, solver)
    lines = open(path).read().split("\n")
    assert lines[1:5] == [".include /h.spice", parts.FAST[0], ".options noopiter=0", ".include /f/b_seed5.nodeset"]


def test_inline_gives_a_state_its_values_as_params():
    state = ["alterparam code=3", "reset", "tran 1p 1n 0 1p", "alterparam step_to=-1", "wrdata a.txt a"]
    params, lines = parts.inline(state, ["alterparam drive=400/1000", "alterparam code=2"])
    assert params == [".param drive=400/1000", ".param code=2", ".param code=3"]
    assert lines == ["tran 1p 1n 0 1p", "alterparam step_to=-1", "wrdata a.txt a"]


def test_written_files_in_deck_order():
    found = [(["reset", "tran 1p 1n", "wrdata b.txt v(b)"], []), (["tran 1p 1n", "wrdata a.txt v(a)"], [])]
    assert parts.written_files(found) == ["b.txt", "a.txt"]


def shared_env(tmp_path, monkeypatch, netlist_comment="* The cells of bench codes"):
    header, netlist = tmp_path / "header.spice", tmp_path / f"cells{len(netlist_comment)}.spice"
    header.write_text("* tt\n.temp 27\n")
    netlist.write_text(f"{netlist_comment}\n.subckt x a\nR1 a 0 1\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)


def test_inputs_digest_ignores_netlist_comments_only(tmp_path, monkeypatch):
    shared_env(tmp_path, monkeypatch)
    first = parts.inputs_digest(["title", "tran 1p 1n"])
    shared_env(tmp_path, monkeypatch, "* The cells of bench model")
    assert parts.inputs_digest(["title", "tran 1p 1n"]) == first
    assert parts.inputs_digest(["title", "tran 1p 2n"]) != first
    (tmp_path / "header.spice").write_text("* ff_hot\n.temp 85\n")
    assert parts.inputs_digest(["title", "tran 1p 1n"]) != first


def test_shared_files_are_kept_and_taken_whole(tmp_path, monkeypatch):
    monkeypatch.setattr(parts, "SHARED", str(tmp_path / "shared"))
    made, other = tmp_path / "made", tmp_path / "other"
    made.mkdir()
    other.mkdir()
    for name in ("a.txt", "b.txt"):
        (made / name).write_text(f"time out\n0 {name}\n")
    assert not parts.take_shared("k", ["a.txt", "b.txt"], str(other))
    parts.keep_shared("k", ["a.txt", "b.txt"], str(made))
    assert not parts.take_shared("k", ["a.txt"], str(other))
    assert parts.take_shared("k", ["a.txt", "b.txt"], str(other))
    assert (other / "b.txt").read_text() == "time out\n0 b.txt\n"
    (tmp_path / "shared" / "k" / "a.txt").write_text("time out\n0 changed\n")
    (other / "a.txt").unlink()
    assert not parts.take_shared("k", ["a.txt", "b.txt"], str(tmp_path / "third"))
