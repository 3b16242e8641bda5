"""Code timing bench: constraint and edge judge."""

import numpy as np
import pytest

from jabtick.benches import code_timing
from jabtick.corner import BenchError

CLOCKS = """current_design jt_logic
create_clock -name clk_ref -period 4000 [get_ports clk_ref]
create_clock -name clk_div -period 2000 -waveform {0 1000} [get_ports clk_div]
"""

LSB = 4e-12
OFFSET = 640e-12


def table():
    return OFFSET + LSB * np.arange(128)


def read(line):
    return code_timing.read_constraint(CLOCKS + line + "\n")


# read the constraint

def test_falling_edge_line():
    print("reading the flow's own code constraint")
    constraint = read("set_output_delay 1000 -clock clk_div -clock_fall [get_ports {code[*]}]")
    assert constraint.clock == "clk_div"
    assert constraint.clock_fall
    assert constraint.period == pytest.approx(2000e-12)
    assert constraint.output_delay == pytest.approx(1000e-12)
    assert code_timing.latest_arrival(constraint) == pytest.approx(1000e-12)


def test_rising_edge_line():
    print("reading a code constraint on the rising edge")
    constraint = read("set_output_delay 600 -clock clk_div [get_ports {code[*]}]")
    assert not constraint.clock_fall
    assert code_timing.latest_arrival(constraint) == pytest.approx(1400e-12)


def test_other_ports_and_hold_lines_are_skipped():
    print("skipping the modulus line and a hold line")
    constraint = read("set_output_delay 1000 -clock clk_div [get_ports {p[*] os[*]}]\n"
                      "set_output_delay -min 50 -clock clk_div -clock_fall [get_ports {code[*]}]\n"
                      "set_output_delay 700 -max -clock clk_div -clock_fall [get_ports {code[*]}]")
    assert constraint.output_delay == pytest.approx(700e-12)
    assert code_timing.latest_arrival(constraint) == pytest.approx(1300e-12)


def test_the_project_sdc_reads():
    print("reading flow/jt_logic.sdc")
    constraint, delay = code_timing.code_delay()
    assert constraint.clock == "clk_div"
    assert 0 < delay < constraint.period


@pytest.mark.parametrize("line", [
    "",
    "set_output_delay 1000 -clock clk_div -clock_fall [get_ports {p[*]}]",
    "# set_output_delay 1000 -clock clk_div -clock_fall [get_ports {code[*]}]",
])
def test_missing_line_fails(line):
    print(f"no code constraint in '{line}'")
    with pytest.raises(BenchError):
        read(line)


@pytest.mark.parametrize("line", [
    "set_output_delay -clock clk_div -clock_fall [get_ports {code[*]}]",
    "set_output_delay late -clock clk_div -clock_fall [get_ports {code[*]}]",
    "set_output_delay 1000 -clock clk_div -clock_fall -slow [get_ports {code[*]}]",
    "set_output_delay 1000 -clock clk_fast -clock_fall [get_ports {code[*]}]",
    "set_output_delay 1000 -clock clk_div -clock_fall [get_ports {code[*]}",
    "set_output_delay 1000 -clock_fall [get_ports {code[*]}]",
])
def test_unreadable_line_fails(line):
    print(f"unreadable: '{line}'")
    with pytest.raises(BenchError):
        read(line)


def test_two_lines_fail():
    print("two code constraints")
    with pytest.raises(BenchError):
        read("set_output_delay 1000 -clock clk_div -clock_fall [get_ports {code[*]}]\n"
             "set_output_delay 900 -clock clk_div -clock_fall [get_ports {code[*]}]")


def test_no_time_left_fails():
    print("an output delay that leaves no time")
    with pytest.raises(BenchError):
        code_timing.latest_arrival(read("set_output_delay 2000 -clock clk_div [get_ports {code[*]}]"))


# judge the edges

def test_static_offset_of_two_lsb_counts_every_edge():
    print("every edge 2 LSB late")
    codes = np.array([10, 52, 31, 52, 10, 99])
    count, departures = code_timing.late_edges(table()[codes] + 2 * LSB, codes, table(), LSB)
    assert count == codes.size
    assert departures == pytest.approx(np.full(codes.size, 2 * LSB))


def test_edges_on_the_table_count_nothing():
    print("every edge exactly on the table")
    codes = np.arange(0, 128, 9)
    count, departures = code_timing.late_edges(table()[codes], codes, table(), LSB)
    assert count == 0
    assert np.all(departures == 0)


def test_one_late_edge_counts_one():
    print("one edge carrying the previous edge's code")
    codes = np.array([44, 22, 44, 22, 44, 22])
    delays = table()[codes] + 0.3 * LSB
    delays[3] = table()[44]
    count, departures = code_timing.late_edges(delays, codes, table(), LSB)
    assert count == 1
    assert departures[3] == pytest.approx(22 * LSB)


def test_a_missing_output_edge_counts():
    print("one edge with no output")
    codes = np.array([5, 6, 7])
    delays = table()[codes]
    delays[1] = np.nan
    assert code_timing.late_edges(delays, codes, table(), LSB)[0] == 1


def test_a_code_missing_from_the_table_fails():
    print("a code without a static delay")
    partial = table()
    partial[40] = np.nan
    with pytest.raises(BenchError):
        code_timing.late_edges(table()[[40]], [40], partial, LSB)


def test_port_codes_read_and_guard():
    print("reading the code at the port")
    time = np.linspace(0, 10e-9, 10001)
    bits = [np.where(time > 5e-9, 0.7, 0.0) if bit in (0, 3) else np.zeros_like(time) for bit in range(7)]
    codes = code_timing.port_codes(time, bits, 0.7, [2e-9, 8e-9])
    assert list(codes) == [0, 9]
    with pytest.raises(BenchError):
        code_timing.port_codes(time, bits, 0.7, [5.005e-9])
