"""Logic bench: the whole logic on Icarus."""

import os
import re
import shutil
import subprocess
from pathlib import Path

from jabtick import spice
from jabtick.benches import logic_bench
from jabtick.corner import BenchError

RTL = spice.ROOT / "rtl"
OUTPUTS = ("p", "code", "band", "t", "en", "force_level", "os", "lock", "cal_fail", "search_fail", "rdata",
           "swap")
REGISTERS = tuple(range(13))
MODES = {"preset": 1, "search": 0}

# Reset falls after time zero, so that every flop sees the edge, and the clocks run for
# 300 reference cycles after it, past the first band's settling. A monitor run of 100 samples
# is started on the way, so that the counts are read after done and not as the zeros of reset.
RESET_BENCH = """`timescale 1ps/1ps
module reset_bench;
    logic        clk_ref = 1'b0;
    logic        clk_div = 1'b0;
    logic        clk_smp = 1'b0;
    logic        delayed;
    logic        rst_n = 1'b1;
    logic [3:0]  addr = 4'd0;
    logic [31:0] wdata = 32'd0;
    logic        we = 1'b0;
    logic [31:0] rdata;
    logic [3:0]  p;
    logic [6:0]  code;
    logic [5:0]  band;
    logic [7:1]  t;
    logic        en;
    logic [1:0]  force_level;
    logic [3:0]  os;
    logic        lock;
    logic        cal_fail;
    logic        search_fail;
    logic        swap;

    jt_logic #(.PRESET(1'b{preset})) logic_top (
        .clk_ref(clk_ref), .clk_div(clk_div), .clk_smp(clk_smp), .bb(1'b0), .sample_x(clk_ref),
        .sample_y(delayed), .rst_n(rst_n), .addr(addr), .wdata(wdata), .we(we), .rdata(rdata), .p(p),
        .code(code), .band(band), .t(t), .en(en), .force_level(force_level), .os(os), .lock(lock),
        .cal_fail(cal_fail), .search_fail(search_fail), .swap(swap)
    );

    // sample clock and the stimulus through a delay
    always #615 clk_smp = !clk_smp;
    assign #100 delayed = clk_ref;

    task automatic sample(input string when);
{samples}
    endtask

    task automatic cycle();
        #1938 clk_div = 1'b1;
        #62 clk_ref = 1'b1;
        #1938 clk_div = 1'b0;
        #62 clk_ref = 1'b0;
    endtask

    initial begin
        #1000 rst_n = 1'b0;
        #1000 sample("in_reset");
        rst_n = 1'b1;
        #500 sample("released");

        // write TOTAL, then swap and start
        we = 1'b1;
        addr = 4'd8;
        wdata = 32'd100;
        cycle();
        addr = 4'd7;
        wdata = 32'd3;
        cycle();
        we = 1'b0;
        addr = 4'd0;
        repeat (298) cycle();
        sample("running");

        // read every register
        for (int address = 0; address < {registers}; address++) begin
            addr = 4'(address);
            cycle();
            $display("read %0d %b", address, rdata);
        end
        $finish;
    end
endmodule
"""

SAMPLES = ("in_reset", "released", "running")


def testbench(preset):
    """Verilog of the reset testbench for one mode."""
    lines = "\n".join(f'        $display("sample %s {name} %b", when, {name});' for name in OUTPUTS)
    return (RESET_BENCH.replace("{preset}", str(int(preset))).replace("{samples}", lines)
            .replace("{registers}", str(len(REGISTERS))))


def unknown_outputs(log):
    """Outputs and register reads with an x or z bit in the log, which must hold every output at every
    sample and one read of every register."""
    read = {}
    for when, name, bits in re.findall(r"(?m)^sample (\w+) (\w+) (\S+)$", log):
        if (when, name) in read:
            raise BenchError(f"{name} was sampled twice at {when}")
        read[when, name] = bits
    for address, bits in re.findall(r"(?m)^read (\d+) (\S+)$", log):
        if ("read", f"register {address}") in read:
            raise BenchError(f"register {address} was read twice")
        read["read", f"register {address}"] = bits
    for (when, name), bits in read.items():
        if not re.fullmatch(r"[01xzXZ]+", bits):
            raise BenchError(f"{name} at {when} reads '{bits}', not bits")
    expected = [(when, name) for when in SAMPLES for name in OUTPUTS]
    expected += [("read", f"register {address}") for address in REGISTERS]
    missing = [f"{name} at {when}" for when, name in expected if (when, name) not in read]
    if missing:
        raise BenchError(f"the log holds no {', '.join(missing[:3])}")
    return sorted({name for (_, name), bits in read.items() if re.search(r"[xzXZ]", bits)})


def run_icarus(folder, top, sources, name):
    """Compile and run a testbench with Icarus and return its output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    target = folder / f"{name}.vvp"
    target.unlink(missing_ok=True)
    done = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(target), *map(str, sources)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not target.is_file():
        raise BenchError(f"iverilog failed on {name}: {(done.stdout + done.stderr).strip()}")
    done = subprocess.run(["vvp", "-n", str(target)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"vvp on {name} exited with {done.returncode}; see {folder / (name + '.log')}")
    return log


def reset_check(folder):
    """Outputs unknown after reset, counted over both modes."""
    sources = sorted(RTL.glob("*.sv"))
    if not any(path.name == "jt_logic.sv" for path in sources):
        raise BenchError(f"{RTL / 'jt_logic.sv'} does not exist")
    total = 0
    for mode, preset in MODES.items():
        bench = Path(folder) / f"reset_{mode}.sv"
        bench.parent.mkdir(parents=True, exist_ok=True)
        bench.write_text(testbench(preset))
        unknown = unknown_outputs(run_icarus(folder, "reset_bench", [*sources, bench], f"reset_{mode}"))
        spice.progress(f"{mode} mode: unknown outputs after reset: {', '.join(unknown) or 'none'}")
        total += len(unknown)
    return total


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise BenchError("SIGNOFF_DIR is not set; run the bench through signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    spice.progress(f"logic reset check in {folder}")
    spice.report("unknown_outputs", reset_check(folder))

    # closed-loop cases, all of them unless LOGIC_CASES names some
    names = [name for name in os.environ.get("LOGIC_CASES", "").split(",") if name] or None
    failures, records = logic_bench.run_cases(folder, names)
    spice.report("failures", failures)

    # The integer step in lock, judged against the new period. When LOGIC_CASES leaves the case out its
    # figures are not printed, and signoff fails their rows as unmeasured.
    if names is not None and logic_bench.STEP_CASE not in names:
        spice.progress(f"{logic_bench.STEP_CASE} was not run: retrain_gain_lsb and retrain_spur_dbc not measured")
        return
    gain_error, spur = logic_bench.step_figures(records)
    spice.progress("retrain figures from the case integer_step at tt: gain against the new Tvco/LSB and the "
                   "worst line of div_r's phase over its record")
    spice.report("retrain_gain_lsb", gain_error)
    spice.report("retrain_spur_dbc", spur)


if __name__ == "__main__":
    spice.bench_main(main, "logic")
