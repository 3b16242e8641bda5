"""Logic bench: reading unknown outputs and running Icarus."""

import pytest

from jabtick.benches import logic
from jabtick.corner import BenchError


def log_of(values, reads=None):
    samples = [f"sample {when} {name} {values.get((when, name), '0')}"
               for when in logic.SAMPLES for name in logic.OUTPUTS]
    registers = [f"read {address} {(reads or {}).get(address, '0' * 32)}" for address in logic.REGISTERS]
    return "\n".join(samples + registers) + "\n"


def test_known_outputs_read_none():
    assert logic.unknown_outputs(log_of({})) == []


def test_an_unknown_bit_at_any_sample_counts_once():
    log = log_of({("released", "band"): "10x001", ("running", "band"): "z00000", ("in_reset", "en"): "X"})
    assert logic.unknown_outputs(log) == ["band", "en"]


def test_an_unknown_register_read_counts():
    log = log_of({}, {9: "0" * 31 + "x", 12: "z" * 32})
    assert logic.unknown_outputs(log) == ["register 12", "register 9"]


def test_a_missing_garbled_or_repeated_register_read_fails():
    lines = log_of({}).splitlines()
    with pytest.raises(BenchError):
        logic.unknown_outputs("\n".join(line for line in lines if line != f"read 10 {'0' * 32}"))
    with pytest.raises(BenchError):
        logic.unknown_outputs(log_of({}, {7: "01?0"}))
    with pytest.raises(BenchError):
        logic.unknown_outputs(log_of({}) + lines[-1] + "\n")


def test_a_missing_or_garbled_sample_fails():
    lines = log_of({}).splitlines()
    with pytest.raises(BenchError):
        logic.unknown_outputs("\n".join(lines[:-1]))
    with pytest.raises(BenchError):
        logic.unknown_outputs(log_of({("running", "os"): "1?01"}))
    with pytest.raises(BenchError):
        logic.unknown_outputs(log_of({}) + lines[0] + "\n")


def test_testbench_sets_the_mode():
    assert ".PRESET(1'b1)" in logic.testbench(1) and ".PRESET(1'b0)" in logic.testbench(0)
    assert logic.testbench(0).count("$display") == len(logic.OUTPUTS) + 1
    assert f"address < {len(logic.REGISTERS)};" in logic.testbench(0)


def test_reset_check_counts_an_undriven_output(tmp_path, monkeypatch):
    # a copy of the logic whose band output is left undriven must count one per mode
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    for path in logic.RTL.glob("*.sv"):
        text = path.read_text()
        if path.name == "jt_logic.sv":
            head, _, tail = text.rpartition(".band         (band),")
            text = head + ".band         ()," + tail
        (rtl / path.name).write_text(text)
    monkeypatch.setattr(logic, "RTL", rtl)
    # the band output and the CHOSEN register that reads it back, in both modes
    assert logic.reset_check(tmp_path / "run") == 4


def test_reset_check_counts_an_undriven_count(tmp_path, monkeypatch):
    # a copy of the logic whose COUNT10 input of the register block is left undriven must count one per mode
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    for path in logic.RTL.glob("*.sv"):
        text = path.read_text()
        if path.name == "jt_logic.sv":
            head, _, tail = text.rpartition(".count10      (count10),")
            text = head + ".count10      ()," + tail
        (rtl / path.name).write_text(text)
    monkeypatch.setattr(logic, "RTL", rtl)
    assert logic.reset_check(tmp_path / "run") == 2


def test_reset_check_fails_without_the_top(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "RTL", tmp_path)
    with pytest.raises(BenchError):
        logic.reset_check(tmp_path / "run")


def test_reset_check_fails_on_a_broken_source(tmp_path, monkeypatch):
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    for path in logic.RTL.glob("*.sv"):
        (rtl / path.name).write_text(path.read_text())
    (rtl / "jt_seq.sv").write_text("module jt_seq(\n")
    monkeypatch.setattr(logic, "RTL", rtl)
    with pytest.raises(BenchError):
        logic.reset_check(tmp_path / "run")
