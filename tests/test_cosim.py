"""d_cosim library of the loop logic and the stand-in swap."""

import sys

import pytest

from jabtick import cosim
from jabtick.corner import BenchError
from jabtick.spice import measures, run

OUTPUTS = (["p3", "p2", "p1", "p0"] + [f"c{bit}" for bit in range(6, -1, -1)]
           + [f"band{bit}" for bit in range(5, -1, -1)] + [f"t{leg}" for leg in range(7, 0, -1)]
           + ["en", "force1", "force0", "os3", "os2", "os1", "os0"])

ORDER_DECK = """* d_cosim vector order
vref clk_ref 0 pulse(0 0.7 1n 20p 20p 2n 4n)
vdiv clk_div 0 pulse(0 0.7 2n 20p 20p 2n 4n)
vbb bb 0 0
vrst rst_n 0 pwl(0 0.7 50p 0.7 70p 0 0.5n 0 0.52n 0.7)
abridge_in [clk_ref clk_div bb rst_n] [dclk_ref dclk_div dbb drst_n] bridge_in
.model bridge_in adc_bridge in_low=0.35 in_high=0.35 rise_delay=10p fall_delay=10p
alogic [dclk_ref dclk_div dbb drst_n] [{digital}] jt_logic
.model jt_logic d_cosim simulation="./jt_loop_cosim.so" delay=10p
abridge_out [{digital}] [{analog}] bridge_out
.model bridge_out dac_bridge out_low=0 out_high=0.7 t_rise=10p t_fall=10p
{loads}
.tran 5p 20n
{measures}
.end
"""

# choose presets that make every code exact (gain 40, fraction 1/4, N 25)
PRESETS = dict(band=5, trim=3, gain=40 * 1024, os=8, n=25, fraction=16384)

# expect p and code after each edge of the clk_div pulse train
EXPECTED = [(1.5e-9, 9, 40), (3e-9, 9, 30), (5e-9, 9, 30), (9e-9, 9, 20), (13e-9, 9, 10),
            (15e-9, 10, 40), (17e-9, 10, 40), (19e-9, 9, 30)]


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]


@pytest.fixture(scope="module")
def order_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cosim")
    print("# building the logic library", file=sys.stderr)
    library = cosim.build(folder, **PRESETS)
    assert library.is_file()
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    lines = [f".meas tran {net}_{index} find v({net}) at={time:g}"
             for index, (time, _, _) in enumerate(EXPECTED) for net in OUTPUTS]
    deck = ORDER_DECK.format(digital=" ".join(f"d{net}" for net in OUTPUTS), analog=" ".join(OUTPUTS),
                             loads="\n".join(f"rload_{net} {net} 0 1meg" for net in OUTPUTS),
                             measures="\n".join(lines))
    print("# running the order deck", file=sys.stderr)
    log = run(deck, folder, "order")
    names = [line.split()[2] for line in lines]
    return {name: values[-1] for name, values in measures(log, names).items()}


def test_every_output_bit_lands_on_its_net(order_run):
    expected = bits(9, 4) + bits(40, 7) + bits(5, 6) + [0, 0, 0, 0, 1, 1, 1] + [1, 0, 0] + bits(8, 4)
    read = [int(order_run[f"{net}_0"] > 0.35) for net in OUTPUTS]
    assert read == expected


@pytest.mark.parametrize("index", range(len(EXPECTED)))
def test_p_and_code_follow_the_accumulator(order_run, index):
    time, p, code = EXPECTED[index]
    read_p = sum(int(order_run[f"p{bit}_{index}"] > 0.35) << bit for bit in range(4))
    read_code = sum(int(order_run[f"c{bit}_{index}"] > 0.35) << bit for bit in range(7))
    assert (read_p, read_code) == (p, code), f"at {time:g} s"


def test_build_refuses_a_bad_preset(tmp_path):
    with pytest.raises(BenchError):
        cosim.build(tmp_path, gain=1 << 17)
    with pytest.raises(BenchError):
        cosim.build(tmp_path, n=27)
    with pytest.raises(BenchError):
        cosim.build(tmp_path, width=3)


def test_subcircuits_join_continuations_and_drop_comments():
    text = ("* title\n.subckt jt_a in out vdd\nM1 out in vdd vdd pmos_lvt $ reason\n+ nfin=2\n* note\n"
            ".param k=2\n.ends\nR9 a b 1\n.subckt jt_b x\n+ y\nC1 x y 1f\n.ends jt_b\n")
    found = cosim.subcircuits(text)
    assert found == {"jt_a": (["in", "out", "vdd"], [["M1", "out", "in", "vdd", "vdd", "pmos_lvt", "nfin=2"],
                                                      [".param", "k=2"]]),
                     "jt_b": (["x", "y"], [["C1", "x", "y", "1f"]])}


def test_swap_cells_replaces_only_the_named_subcircuits():
    netlist = ".subckt jt_vco a b\nr1 a b 1k\n.ends jt_vco\n.subckt jt_keep a b\nr2 a b 1k\n.ends\n"
    swapped = cosim.swap_cells(netlist, ["jt_vco"])
    assert "r1 a b" not in swapped and "r2 a b" in swapped
    assert swapped.count(".subckt jt_vco") == 1 and "bphase" in swapped
    with pytest.raises(BenchError):
        cosim.swap_cells(".subckt jt_vco a b\nr1 a b 1k\n", ["jt_vco"])
    with pytest.raises(BenchError):
        cosim.swap_cells(netlist, ["jt_nothing"])


def test_run_statistics():
    log = "Accepted timepoints = 8132\nTotal analysis time (seconds) = 4.62969\n"
    assert cosim.run_statistics(log) == (4.62969, 8132)
    with pytest.raises(BenchError):
        cosim.run_statistics("Total analysis time (seconds) = 4.6\n")


LOOP = """* loop
.subckt jt_loop ref p0 p1 p2 p3 div_r vctrl vdd vss
xdtc ref ref_d vdd vss jt_dtc
xvco vctrl band0 band1 band2 band3 band4 band5
+ ck vdd vss jt_vco
xoutbuf ck clk_out vdd vss jt_outbuf
xmmd ck p0 p1 p2 p3 div vdd vss jt_mmd
xretime div ck div_r vdd vss jt_retime
.ends jt_loop
"""


def test_join_vco_mmd_takes_the_nets_by_port():
    joined = cosim.join_vco_mmd(LOOP)
    assert "xvco_mmd vctrl p0 p1 p2 p3 div_r ck vdd vss jt_vco_mmd" in joined
    for gone in ("xvco ", "xmmd ", "xretime ", "band5", "+ ck", "xoutbuf", "jt_outbuf"):
        assert gone not in joined
    assert "xdtc ref ref_d vdd vss jt_dtc" in joined and ".ends jt_loop" in joined


def test_join_vco_mmd_leaves_out_only_the_output_buffer():
    joined = cosim.join_vco_mmd(LOOP.replace("xoutbuf ck clk_out vdd vss jt_outbuf\n",
                                             "xoutbuf ck clk_out\n+ vdd vss jt_outbuf\n"))
    assert "xoutbuf" not in joined and "+ vdd vss jt_outbuf" not in joined
    assert cosim.join_vco_mmd(LOOP.replace("xoutbuf ck clk_out vdd vss jt_outbuf\n", "")) == joined


def test_join_vco_mmd_refuses_a_loop_it_cannot_read():
    with pytest.raises(BenchError):
        cosim.join_vco_mmd(LOOP.replace("xretime div ck div_r vdd vss jt_retime\n", ""))
    with pytest.raises(BenchError):
        cosim.join_vco_mmd(LOOP.replace("xretime div ck div_r vdd", "xretime div ck vdd"))
    with pytest.raises(BenchError):
        cosim.join_vco_mmd(LOOP + "xmmd2 ck p0 p1 p2 p3 div2 vdd vss jt_mmd\n")


VCO_MMD_DECK = """* joined oscillator and divider stand-in
.param vdd=0.7
vsupply vdd 0 {vdd}
vctrl vctrl 0 0.36
vp0 p0 0 {vdd}
vp1 p1 0 0
vp2 p2 0 0
vp3 p3 0 {vdd}
xblock vctrl p0 p1 p2 p3 div_r ck vdd 0 jt_vco_mmd
.tran 1p 40n 0 25p uic
.control
run
rusage all
meas tran first when v(div_r)=0.35 rise=1
meas tran second when v(div_r)=0.35 rise=2
meas tran tenth when v(div_r)=0.35 rise=10
meas tran high when v(div_r)=0.35 fall=2
.endc
"""


def test_joined_stand_in_divides_the_integrated_phase(tmp_path):
    # 6.40 GHz at 10 mV above v0, modulus 25 from p = 9, high for 13 cycles
    cosim.build_vco_mmd(tmp_path)
    model = (cosim.ROOT / "bench" / "models" / "jt_vco_mmd.sp").read_text()
    log = run(VCO_MMD_DECK + model + ".param vco_f0=6.45g vco_kvco=-5g vco_v0=0.35\n.end\n", tmp_path, "joined")
    found = {name: values[0] for name, values in measures(log, ["first", "second", "tenth", "high"]).items()}
    frequency = 6.45e9 - 5e9 * 0.01
    # the output's own RC delays every edge by about 4 ps
    assert found["first"] - 15 / frequency == pytest.approx(4e-12, abs=2e-12)
    assert found["second"] - found["first"] == pytest.approx(25 / frequency, abs=0.1e-12)
    assert found["tenth"] - found["first"] == pytest.approx(9 * 25 / frequency, abs=0.1e-12)
    assert found["high"] - found["second"] == pytest.approx(13 / frequency, abs=1e-12)

    # the run takes longer steps than 10 ps between edges
    assert cosim.run_statistics(log)[1] < 40e-9 / 10e-12
