"""Wire load table"""

import pytest

from jabtick import wire
from jabtick.crossings import CrossingsError

CONFIG = """
[[bench]]
name = "lf"
command = "python -m jabtick.benches.lf"
cell = ["jt_lf"]

[[bench]]
name = "cp"
command = "python -m jabtick.benches.cp"
cell = ["jt_pfd", "jt_cp"]

[[bench]]
name = "logic"
command = "python -m jabtick.benches.logic"
cell = []
no_corners = "RTL"

[[spec]]
name = "force_settle"
figure = "lf.force_settle_ns"
max = 1000
unit = "ns"

[[spec]]
name = "pfd_overlap"
figure = "cp.reset_ps"
min = 30
max = 50
unit = "ps"

[[spec]]
name = "overlap_typical"
figure = "cp.reset_ps"
max = 45
corners = ["tt"]
"""


def run_folder(path, commit, logs, load=""):
    path.mkdir()
    commands = "".join(f"command signoff sim signoff/jabtick.toml {name.split('.')[0]} --corner {name.split('.')[1]}"
                       f"{load}\n" for name in logs)
    (path / "run.txt").write_text(f"commit {commit}\ndate 2026-12-21\n{commands}")
    for name, text in logs.items():
        bench, corner = name.split(".")
        where = f"{corner} cwire=3e-16" if load else corner
        (path / f"{name}.log").write_text(f"{bench} {where}: {text}\nrow x, met\n")
    return path


def project(tmp_path, loaded=None, plain=None):
    config = tmp_path / "jabtick.toml"
    config.write_text(CONFIG)
    plain = plain or {"lf.tt": "force_settle_ns=432.71", "lf.ss": "force_settle_ns=641.03",
                      "cp.tt": "reset_ps=39.57", "cp.ss": "reset_ps=48.37"}
    loaded = loaded or {"lf.tt": "force_settle_ns=452.71", "cp.tt": "reset_ps=41.0"}
    normal = run_folder(tmp_path / "normal", "aaa1111", plain)
    folder = run_folder(tmp_path / "wire", "bbb2222", loaded, " --at cwire=0.3e-15")
    return folder, normal, config


def rows_of(text):
    found, current = [], None
    for line in text.splitlines():
        if line.startswith("   * - "):
            current = [line[7:]]
            found.append(current)
        elif line.startswith("     - ") and current is not None:
            current.append(line[7:])
    return {(row[0], row[1]): row[2:] for row in found[1:]}


def test_bench_list_comes_from_the_configuration(tmp_path):
    config = tmp_path / "jabtick.toml"
    config.write_text(CONFIG)
    assert wire.command_benches(config) == ["lf", "cp"]


def test_margins_and_their_change(tmp_path):
    print("force settling 432.71 ns normal and 452.71 ns at 0.3 fF against at most 1000 ns")
    text, failing = wire.table(*project(tmp_path))
    rows = rows_of(text)
    assert failing == 0
    assert rows["force_settle", "tt"] == ["at most 1000 ns", "432.7", "+567.3", "452.7", "+547.3", "-20"]
    assert rows["pfd_overlap", "tt"] == ["30 to 50 ps", "39.57", "+9.57", "41", "+9", "-0.57"]
    assert rows["overlap_typical", "tt"][1:] == ["39.57", "+5.43", "41", "+4", "-1.43"]
    assert ("force_settle", "ss") not in rows
    assert "normal run at commit aaa1111" in text and "make wire at commit bbb2222" in text
    assert "``signoff sim signoff/jabtick.toml BENCH --corner tt --at cwire=0.3e-15``" in text


@pytest.mark.parametrize("value, change", [("29", "-2.63"), ("50.8", "-2.43")])
def test_a_figure_outside_either_limit_is_a_miss(tmp_path, value, change):
    folder, normal, config = project(tmp_path, loaded={"cp.ss": f"reset_ps={value}"})
    text, failing = wire.table(folder, normal, config)
    row = rows_of(text)["pfd_overlap", "ss"]
    assert failing == 1
    assert row[3] == f"{value} (miss)"
    assert row[-1] == change


def test_a_row_limited_to_tt_is_left_out_elsewhere(tmp_path):
    folder, normal, config = project(tmp_path, loaded={"cp.ss": "reset_ps=44"})
    rows = rows_of(wire.table(folder, normal, config)[0])
    assert ("pfd_overlap", "ss") in rows and ("overlap_typical", "ss") not in rows


def test_a_failed_bench_counts(tmp_path):
    folder, normal, config = project(tmp_path, loaded={"lf.tt": "the command of bench lf exited with 1: # x"})
    text, failing = wire.table(folder, normal, config)
    assert failing == 1
    assert rows_of(text)["force_settle", "tt"][3] == "bench failed"


def test_a_normal_run_without_the_corner_fails(tmp_path):
    folder, normal, config = project(tmp_path, loaded={"lf.ff": "force_settle_ns=300"})
    with pytest.raises(CrossingsError, match="no figures of lf at ff"):
        wire.table(folder, normal, config)


@pytest.mark.parametrize("broken", ["log", "run", "folder"])
def test_missing_or_garbled_input_fails(tmp_path, broken):
    folder, normal, config = project(tmp_path)
    if broken == "log":
        (folder / "lf.tt.log").write_text("lf tt cwire=3e-16: force_settle_ns=4x\n")
    elif broken == "run":
        (normal / "run.txt").unlink()
    else:
        normal = tmp_path / "nothing"
    with pytest.raises(CrossingsError):
        wire.table(folder, normal, config)


def test_main_lists_benches_and_writes_the_table(tmp_path, capsys):
    folder, normal, config = project(tmp_path)
    assert wire.main(["benches", str(config)]) == 0
    assert capsys.readouterr().out.strip() == "lf cp"
    output = tmp_path / "wire.rst"
    assert wire.main(["table", str(folder), "--normal", str(normal), "--config", str(config),
                      "--output", str(output)]) == 0
    assert output.read_text().startswith(".. Generated by python -m jabtick.wire")
    assert wire.main(["table", str(folder), "--normal", str(tmp_path), "--config", str(config),
                      "--output", str(output)]) == 1


def test_normal_figures_from_a_signoff_values_table(tmp_path):
    folder, _, config = project(tmp_path)
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nforce_settle,tt,432.71,ns,schematic\n"
                      "pfd_overlap,tt,39.57,ps,schematic\noverlap_typical,tt,39.57,ps,schematic\n"
                      "pfd_overlap,ss,48.37,ps,schematic\n")
    text, failing = wire.table(folder, values, config, "clean-clone CI run of commit ccc3333")
    rows = rows_of(text)
    assert failing == 0
    assert rows["pfd_overlap", "tt"] == ["30 to 50 ps", "39.57", "+9.57", "41", "+9", "-0.57"]
    assert rows["force_settle", "tt"][1] == "432.7"
    assert "clean-clone CI run of commit ccc3333" in text
    with pytest.raises(CrossingsError, match="name"):
        wire.table(folder, values, config)
    values.write_text("row,where,value\nno_such_row,tt,1\n")
    with pytest.raises(CrossingsError, match="lacks"):
        wire.table(folder, values, config, "run")
    values.write_text("name,value\nx,1\n")
    with pytest.raises(CrossingsError, match="columns"):
        wire.table(folder, values, config, "run")


def test_a_run_made_in_parts_names_both_commits(tmp_path):
    folder, normal, config = project(tmp_path)
    run = folder / "run.txt"
    run.write_text(run.read_text() + "commit ddd4444\ndate 2026-12-22\n")
    text, _ = wire.table(folder, normal, config)
    assert "make wire at commit bbb2222 and ddd4444 on 2026-12-22" in text
