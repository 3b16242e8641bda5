"""Crossings table"""

import pytest

from jabtick import crossings
from jabtick.crossings import CrossingsError

LIMITS = """
[[spec]]
name = "pfd_overlap"
figure = "cp.reset_ps"
min = 30
max = 50
unit = "ps"

[[spec]]
name = "vco_low"
figure = "vco.low_ghz"
max = 5.0
unit = "GHz"

[[spec]]
name = "lock"
figure = "loop.phase_error_ps"
max = 20
"""

CONFIG = """include = "signoff/limits.toml"

[[spec]]
name = "force_settle"
figure = "lf.force_settle_ns"
max = 1000
unit = "ns"
"""

RUN = """commit abc1234
date 2026-12-21
command signoff sim signoff/jabtick.toml cp --corner ss --at vdd=0.665 --at temp=-40
command signoff sim signoff/jabtick.toml lf --corner ss --at vdd=0.665 --at temp=-40
command signoff sim signoff/jabtick.toml cp --corner ff --at vdd=0.735 --at temp=125
"""

WHERE = {"slow_cold": "ss temp=-40.0 vdd=0.665", "fast_hot": "ff temp=125.0 vdd=0.735", "tt": "tt",
         "fast_hot_low": "ff temp=125.0 vdd=0.665", "slow_small_rc": "ss cscale=0.8 rscale=0.8",
         "fast_large_rc": "ff cscale=1.2 rscale=1.2"}


def project(tmp_path, figures, run=RUN):
    """A configuration and a run folder with one signoff sim log for each (bench, case) of figures."""
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "limits.toml").write_text(LIMITS)
    config = tmp_path / "signoff" / "jabtick.toml"
    config.write_text(CONFIG)
    folder = tmp_path / "build"
    folder.mkdir()
    (folder / "run.txt").write_text(run)
    for (bench, case), text in figures.items():
        (folder / f"{bench}.{case}.log").write_text(
            f"{bench} {WHERE[case]}: {text}\nrow something, met\nNot a sign-off.\n")
    return folder, config


def met_project(tmp_path, **changes):
    figures = {("cp", "slow_cold"): "icp_ua=15.3, reset_ps=47.85", ("cp", "fast_hot"): "reset_ps=33.03",
               ("lf", "slow_cold"): "force_settle_ns=861.23", ("lf", "fast_hot"): "force_settle_ns=242.5",
               ("cp", "tt"): "reset_ps=39.57"}
    figures.update(changes)
    return project(tmp_path, figures)


def rows_of(text):
    """Cells of each list-table row, by row name."""
    found, current = {}, None
    for line in text.splitlines():
        if line.startswith("   * - "):
            current = line[7:]
            found[current] = []
        elif line.startswith("     - ") and current:
            found[current].append(line[7:])
    return found


def test_table_of_met_rows(tmp_path):
    print("table of two benches that meet their rows")
    text, failing = crossings.table(*met_project(tmp_path))
    rows = rows_of(text)
    assert failing == 0
    assert rows["pfd_overlap"] == ["``cp.reset_ps``", "30 to 50 ps", "39.57", "47.85", "33.03", "met"]
    assert rows["force_settle"] == ["``lf.force_settle_ns``", "at most 1000 ns", "not run", "861.2", "242.5", "met"]
    assert "vco_low" not in rows and "lock" not in rows
    assert "commit abc1234 on 2026-12-21" in text
    assert "``signoff sim signoff/jabtick.toml BENCH --corner ss --at vdd=0.665 --at temp=-40``" in text
    assert text.count("BENCH --corner ss") == 1


@pytest.mark.parametrize("slow, fast, missed", [
    ("54.36", "37.13", "slow-cold"),
    ("47.85", "29.5", "fast-hot"),
    ("29.5", "54.36", "slow-cold and fast-hot"),
])
def test_a_figure_outside_either_limit_is_a_miss(tmp_path, slow, fast, missed):
    print(f"overlap {slow} ps slow-cold and {fast} ps fast-hot against 30 to 50 ps")
    folder, config = met_project(tmp_path, **{})
    (folder / "cp.slow_cold.log").write_text(f"cp {WHERE['slow_cold']}: reset_ps={slow}\n")
    (folder / "cp.fast_hot.log").write_text(f"cp {WHERE['fast_hot']}: reset_ps={fast}\n")
    text, failing = crossings.table(folder, config)
    row = rows_of(text)["pfd_overlap"]
    assert failing == 1
    assert row[-1] == f"missed at {missed}"
    assert (" (miss)" in row[3]) == ("slow" in missed) and (" (miss)" in row[4]) == ("fast" in missed)


def test_a_miss_at_a_normal_corner_counts(tmp_path):
    folder, config = met_project(tmp_path)
    (folder / "cp.tt.log").write_text("cp tt: reset_ps=51\n")
    text, failing = crossings.table(folder, config)
    assert failing == 1
    assert rows_of(text)["pfd_overlap"][2:] == ["51 (miss)", "47.85", "33.03", "met"]


def test_a_failed_bench_is_not_measured(tmp_path):
    folder, config = met_project(tmp_path)
    (folder / "lf.fast_hot.log").write_text(
        f"lf {WHERE['fast_hot']}: the command of bench lf exited with 1: # lf failed\n")
    text, failing = crossings.table(folder, config)
    assert failing == 1
    assert rows_of(text)["force_settle"][-2:] == ["bench failed", "missed at fast-hot"]


def test_a_figure_missing_from_its_line_is_not_measured(tmp_path):
    folder, config = met_project(tmp_path)
    (folder / "cp.fast_hot.log").write_text(f"cp {WHERE['fast_hot']}: icp_ua=20.2\n")
    text, failing = crossings.table(folder, config)
    assert failing == 1
    assert rows_of(text)["pfd_overlap"][-2:] == ["no figure", "missed at fast-hot"]


def test_a_missing_crossing_fails(tmp_path):
    folder, config = met_project(tmp_path)
    (folder / "lf.slow_cold.log").unlink()
    with pytest.raises(CrossingsError, match="lf.slow_cold.log does not exist"):
        crossings.table(folder, config)


@pytest.mark.parametrize("text", [
    "cp ss temp=-40.0 vdd=0.665: reset_ps=4x7\n",
    "cp ss temp=-40.0 vdd=0.665: reset_ps=47.8 icp_ua=15\n",
    "cp ss temp=-40.0 vdd=0.665: reset_ps=47.8...48.1\n",
    "cp ss temp=-40.0 vdd=0.665:\n",
    "Traceback (most recent call last):\n",
    "",
    "cp ss temp=-40.0 vdd=0.665: reset_ps=47.8\ncp ss temp=-40.0 vdd=0.665: reset_ps=48.8\n",
])
def test_a_garbled_log_fails(tmp_path, text):
    folder, config = met_project(tmp_path)
    (folder / "cp.slow_cold.log").write_text(text)
    with pytest.raises(CrossingsError, match="cp.slow_cold.log"):
        crossings.table(folder, config)


@pytest.mark.parametrize("run", ["", "commit abc\ndate 2026-12-21\n", RUN + "signoff sim x\n",
                                 RUN.replace("command signoff sim", "command sim", 1)])
def test_a_missing_or_garbled_run_record_fails(tmp_path, run):
    folder, config = met_project(tmp_path)
    (folder / "run.txt").write_text(run)
    with pytest.raises(CrossingsError, match="run.txt"):
        crossings.table(folder, config)


def test_limits_come_from_the_included_file(tmp_path):
    _, config = met_project(tmp_path)
    rows = {row["name"]: row for row in crossings.read_rows(config)}
    assert (rows["pfd_overlap"]["min"], rows["pfd_overlap"]["max"]) == (30, 50)
    assert rows["force_settle"]["max"] == 1000


@pytest.mark.parametrize("change", [
    lambda text: text.replace('include = "signoff/limits.toml"', 'include = "signoff/none.toml"'),
    lambda text: text.replace("max = 1000", ""),
    lambda text: text.replace('figure = "lf.force_settle_ns"', 'figure = "force_settle_ns"'),
    lambda text: text + "[[spec]\n",
])
def test_a_missing_or_garbled_configuration_fails(tmp_path, change):
    folder, config = met_project(tmp_path)
    config.write_text(change(config.read_text()))
    with pytest.raises(CrossingsError):
        crossings.table(folder, config)


def test_main_writes_the_table_and_fails_on_a_miss(tmp_path):
    folder, config = met_project(tmp_path)
    output = tmp_path / "crossings.rst"
    assert crossings.main([str(folder), "--config", str(config), "--output", str(output)]) == 0
    assert output.read_text().startswith(".. Generated by python -m jabtick.crossings")
    (folder / "cp.fast_hot.log").write_text(f"cp {WHERE['fast_hot']}: reset_ps=23.51\n")
    assert crossings.main([str(folder), "--config", str(config), "--output", str(output)]) == 1
    assert "23.51 (miss)" in output.read_text()
    (folder / "run.txt").unlink()
    assert crossings.main([str(folder), "--config", str(config), "--output", str(output)]) == 1


@pytest.mark.parametrize("values", [("47.85", "52.1"), ("52.1", "47.85")])
def test_a_figure_printed_twice_is_judged_at_its_worst(tmp_path, values):
    folder, config = met_project(tmp_path)
    (folder / "cp.slow_cold.log").write_text(
        f"cp {WHERE['slow_cold']}: reset_ps={values[0]}, icp_ua=15.3, reset_ps={values[1]}\n")
    text, failing = crossings.table(folder, config)
    assert failing == 1
    assert rows_of(text)["pfd_overlap"][3] == "52.1 (miss)"


@pytest.mark.parametrize("row, value, expected", [
    ({"name": "a", "min": 30, "max": 50}, 47.0, 3.0),
    ({"name": "a", "min": 30, "max": 50}, 32.0, 2.0),
    ({"name": "a", "min": 30, "max": 50}, 55.0, -5.0),
    ({"name": "a", "min": 0}, 1.25, 1.25),
    ({"name": "a", "max": 1000}, 861.0, 139.0),
    ({"name": "a", "max": 0}, 2.0, -2.0),
])
def test_margin_to_the_nearer_limit(row, value, expected):
    assert crossings.margin(row, value) == pytest.approx(expected)


@pytest.mark.parametrize("values", [(32.0, 47.0), (47.0, 32.0)])
def test_worst_of_two_sided_row_in_either_order(values):
    assert crossings.worst({"name": "a", "min": 30, "max": 50}, list(values)) == 32.0


def test_other_crossings_follow_the_two_and_count(tmp_path):
    print("overlap 31.2 ps at ss with small passives and 51.3 ps at ff with large ones")
    folder, config = met_project(tmp_path)
    (folder / "cp.slow_small_rc.log").write_text(f"cp {WHERE['slow_small_rc']}: reset_ps=31.2\n")
    (folder / "cp.fast_large_rc.log").write_text(f"cp {WHERE['fast_large_rc']}: reset_ps=51.3\n")
    text, failing = crossings.table(folder, config)
    rows = rows_of(text)
    assert rows["Row"][2:] == ["tt", "slow-cold", "fast-hot", "ss, RC 0.8", "ff, RC 1.2", "At the crossings"]
    assert rows["pfd_overlap"][2:] == ["39.57", "47.85", "33.03", "31.2", "51.3 (miss)", "missed at ff, RC 1.2"]
    assert rows["force_settle"][-3:] == ["not run", "not run", "met"]
    assert failing == 1


@pytest.mark.parametrize("printed, shown", [("31.5..52.1", "52.1 (miss)"), ("28.0..47.0", "28 (miss)"),
                                            ("31.5..47.0", "31.5")])
def test_a_range_of_values_is_judged_at_its_worse_end(tmp_path, printed, shown):
    folder, config = met_project(tmp_path)
    (folder / "cp.slow_cold.log").write_text(f"cp {WHERE['slow_cold']}: icp_ua=15.3, reset_ps={printed}\n")
    text, failing = crossings.table(folder, config)
    assert rows_of(text)["pfd_overlap"][3] == shown
    assert failing == ("miss" in shown)
