"""Logic co-simulation and behavioural stand-ins."""

import argparse
import re
import shutil
import subprocess
from pathlib import Path

from jabtick.corner import BenchError
from jabtick.spice import ROOT, progress

VLNGGEN = Path("/usr/local/share/ngspice/scripts/vlnggen")
LOGIC_SOURCES = ("rtl/jt_accum.sv", "rtl/jt_lms.sv", "rtl/jt_lockdet.sv", "rtl/jt_seq.sv", "rtl/jt_regs.sv",
                 "rtl/jt_handshake.sv", "rtl/jt_count.sv", "rtl/jt_logic.sv", "bench/cosim/jt_loop_cosim.v")
DIVIDER_SOURCE = "bench/cosim/jt_mmd_model.v"
VCO_MMD_SOURCE = "bench/cosim/jt_vco_mmd_model.v"

# build() keywords, with the jt_logic parameter and width of each
PARAMETERS = {"band": ("BAND", 6), "trim": ("TRIM", 3), "gain": ("GAIN", 17), "os": ("OS", 4),
              "n": ("N", 5), "fraction": ("FRACTION", 16)}


def overrides(parameters):
    """Verilator -G options for the given presets, after range checks."""
    options = []
    for key, value in parameters.items():
        if key not in PARAMETERS:
            raise BenchError(f"jt_logic has no preset '{key}'")
        name, width = PARAMETERS[key]
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < 2 ** width:
            raise BenchError(f"preset {key} = {value!r} is not an integer of {width} bits")
        if key == "n" and not 20 <= value <= 26:
            raise BenchError(f"N = {value} lies outside 20 to 26")
        options.append(f"-G{name}={value}")
    return options


def vlnggen(folder, sources, options, top):
    """Run ngspice's vlnggen on the sources in folder and return the library it made."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("ngspice", "verilator", "g++"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    if not VLNGGEN.is_file():
        raise BenchError(f"{VLNGGEN} does not exist")
    paths = [ROOT / source for source in sources]
    for path in paths:
        if not path.is_file():
            raise BenchError(f"{path} does not exist")

    # Clear what an earlier build left, because vlnggen refuses to run beside a stray inputs.h.
    library = folder / f"{Path(sources[-1]).stem}.so"
    shutil.rmtree(folder / f"{library.stem}_obj_dir", ignore_errors=True)
    for stale in [library, folder / "inputs.h"]:
        stale.unlink(missing_ok=True)

    command = ["ngspice", "-b", str(VLNGGEN), "--", "--top-module", top, "-Wno-fatal", *options,
               *[str(path) for path in paths]]
    progress(f"building {library.name} in {folder}")
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{library.stem}.build.log").write_text(" ".join(command) + "\n" + log)
    if done.returncode != 0 or "%Error" in log or not library.is_file():
        raise BenchError(f"vlnggen failed for {top}; see {folder / (library.stem + '.build.log')}")
    return library


def build(folder, **parameters):
    """Build the d_cosim library of jt_logic in preset mode with the given presets in folder and return its path."""
    return vlnggen(folder, LOGIC_SOURCES, overrides(parameters), "jt_loop_cosim")


def icarus(folder, source):
    """Compile one stand-in model for Icarus in folder and return the vvp file."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which("iverilog") is None:
        raise BenchError("iverilog is not on PATH")
    target = folder / f"{Path(source).stem}.vvp"
    target.unlink(missing_ok=True)
    progress(f"compiling {target.name} in {folder}")
    done = subprocess.run(["iverilog", "-g2012", "-o", str(target), str(ROOT / source)], capture_output=True, text=True)
    if done.returncode != 0 or not target.is_file():
        raise BenchError(f"iverilog failed on {source}: {done.stdout + done.stderr}")
    return target


def build_divider(folder):
    """Compile the divider stand-in for Icarus in folder and return the vvp file."""
    return icarus(folder, DIVIDER_SOURCE)


def build_vco_mmd(folder):
    """Compile the counter of the joined oscillator and divider stand-in for Icarus in folder."""
    return icarus(folder, VCO_MMD_SOURCE)


STAND_INS = ("jt_pfd", "jt_cp", "jt_lf", "jt_vco", "jt_div23", "jt_mmd", "jt_retime", "jt_dtc", "jt_bbpd", "jt_outbuf")


def swap_cells(netlist, cells):
    """The netlist text with the named subcircuits removed and their stand-ins from bench/models appended."""
    kept, skipping = [], None
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1] in cells:
            skipping = words[1]
        if skipping is None:
            kept.append(line)
        elif words and words[0].lower() == ".ends":
            skipping = None
    if skipping is not None:
        raise BenchError(f"subcircuit {skipping} has no .ends")
    models = []
    for cell in cells:
        path = ROOT / "bench" / "models" / f"{cell}.sp"
        if not path.is_file():
            raise BenchError(f"no stand-in {path}")
        models.append(path.read_text())
    return "\n".join(kept + models) + "\n"


def instances(text):
    """Instance statements of a netlist, continuation lines joined, as (first line index, last, words)."""
    lines = text.splitlines()
    found, index = [], 0
    while index < len(lines):
        words = lines[index].split()
        last = index
        while last + 1 < len(lines) and lines[last + 1].startswith("+"):
            last += 1
            words += lines[last][1:].split()
        if words and words[0][0].lower() == "x":
            found.append((index, last, words))
        index = last + 1
    return found


def subcircuits(text):
    """Every subcircuit of a netlist as {name: (port words, element statements)}, each statement a list of
    words with its continuation lines joined and its $ comment dropped. Comment lines are skipped."""
    statements = []
    for line in text.splitlines():
        line = line.split("$", 1)[0]
        if line.startswith("+") and statements:
            statements[-1] += line[1:].split()
        elif line.split() and not line.lstrip().startswith("*"):
            statements.append(line.split())
    found, current = {}, None
    for words in statements:
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            current = words[1]
            found[current] = (words[2:], [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(words)
    return found


def join_vco_mmd(loop):
    """The loop netlist with its oscillator, divider and retime flop replaced by the one jt_vco_mmd stand-in,
    and without the output buffer.

    The nets are taken by port position, vctrl and ck from jt_vco, p0 to p3 from jt_mmd and div_r from
    jt_retime, so the rest of the loop netlist may change freely.
    """
    lines = loop.splitlines()
    chosen, idle = {}, set()
    for first, last, words in instances(loop):
        if words[-1] in ("jt_vco", "jt_mmd", "jt_retime"):
            if words[-1] in chosen:
                raise BenchError(f"the loop holds two instances of {words[-1]}")
            chosen[words[-1]] = (first, last, words[1:-1])

        # The stand-in holds ck low, so the output buffer would only idle. It takes no part in the
        # phase, and its 8 FinFETs were 3% of the device evaluations of every step.
        if words[-1] == "jt_outbuf":
            idle |= set(range(first, last + 1))
    missing = [name for name in ("jt_vco", "jt_mmd", "jt_retime") if name not in chosen]
    if missing:
        raise BenchError(f"the loop holds no {', '.join(missing)}")
    ports = {"jt_vco": 10, "jt_mmd": 8, "jt_retime": 5}
    for name, (_, _, nets) in chosen.items():
        if len(nets) != ports[name]:
            raise BenchError(f"{name} in the loop has {len(nets)} ports, not {ports[name]}")
    vco, mmd, retime = chosen["jt_vco"][2], chosen["jt_mmd"][2], chosen["jt_retime"][2]
    nets = [vco[0], *mmd[1:5], retime[2], vco[7], vco[8], vco[9]]

    # drop the three blocks and the buffer, and place the stand-in where the oscillator was
    dropped = idle | {line for first, last, _ in chosen.values() for line in range(first, last + 1)}
    joined = []
    for index, line in enumerate(lines):
        if index == chosen["jt_vco"][0]:
            joined.append(f"xvco_mmd {' '.join(nets)} jt_vco_mmd")
        if index not in dropped:
            joined.append(line)
    return "\n".join(joined) + "\n"


def run_statistics(log):
    """CPU seconds and accepted time steps that ngspice's rusage printed."""
    seconds = re.search(r"(?m)^Total analysis time \(seconds\) = ([0-9.eE+-]+)", log)
    steps = re.search(r"(?m)^Accepted timepoints = (\d+)", log)
    if not seconds or not steps:
        raise BenchError("rusage figures are missing from the log")
    return float(seconds.group(1)), int(steps.group(1))


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Build the loop logic for d_cosim with its default presets.")
    parser.add_argument("folder", type=Path)
    options = parser.parse_args(arguments)
    print(build(options.folder))
    print(build_divider(options.folder))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
