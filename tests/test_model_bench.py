"""Model bench measurements"""

import concurrent.futures

import numpy as np
import pytest

from jabtick import model
from jabtick.logic import lms, seq
from jabtick.benches import model as bench
from jabtick.corner import BenchError


def parts():
    """Measured parts of a plausible corner, with one chosen band and trim."""
    fractions = np.array(bench.FORCE_FRACTIONS)
    bands = 7.0e9 - 40e6 * np.arange(bench.BANDS)
    curve = np.array(bench.CURVE_FRACTIONS)
    offsets = bench.OFFSETS.copy()
    return {
        "corner": "tt", "vdd": 0.7, "r_filter": 4.8e3, "c1": 37e-12, "c2": 1.5e-12,
        "dtc_delays": 640e-12 + 4.1e-12 * np.arange(bench.DTC_CODES),
        "pump_currents": 32e-6 * 1.16 ** np.arange(bench.TRIMS),
        "pump_tables": {3: (offsets, -50e-6 * offsets / 4e-9)},
        "band_fractions": fractions,
        "band_hz": np.column_stack([bands * (1 + 0.08 * (0.5 - level)) for level in fractions]),
        "curves": {30: (curve, 6.0e9 * (1 + 0.4 * (0.5 - curve)))},
        "bbpd_offset": 1e-12, "bbpd_code": 8, "bbpd_step": 0.5e-12,
    }


# worst over N.f

def test_worst_picks_the_lowest_in_both_orders():
    values = {20.0: 4.1e6, 25.8: 3.2e6, 26.0: 5.0e6}
    assert bench.worst_of(values, lowest=True) == (25.8, 3.2e6)
    assert bench.worst_of(dict(reversed(values.items())), lowest=True) == (25.8, 3.2e6)


def test_worst_picks_the_highest_in_both_orders():
    values = {20.0: -52.0, 25.8: -61.0, 26.0: -47.5}
    assert bench.worst_of(values, lowest=False) == (26.0, -47.5)
    assert bench.worst_of(dict(reversed(values.items())), lowest=False) == (26.0, -47.5)


def test_worst_of_nothing_or_not_a_number_fails():
    with pytest.raises(BenchError):
        bench.worst_of({}, lowest=True)
    with pytest.raises(BenchError, match="25.8"):
        bench.worst_of({20.0: 60.0, 25.8: float("nan")}, lowest=True)


def test_trim_room_counts_to_the_nearer_end():
    assert [bench.trim_room(trim) for trim in range(8)] == [0, 1, 2, 3, 3, 2, 1, 0]
    with pytest.raises(BenchError):
        bench.trim_room(8)


# blocks

def test_complete_parts_make_blocks():
    blocks = bench.assemble(parts())
    assert isinstance(blocks, model.Blocks)
    assert blocks.pump_tables[3][1][0] > 0


@pytest.mark.parametrize("name", ["dtc_delays", "pump_tables", "band_hz", "curves", "bbpd_step", "c2"])
def test_missing_part_fails_by_name(name):
    incomplete = parts()
    del incomplete[name]
    with pytest.raises(BenchError, match=name):
        bench.assemble(incomplete)


def test_garbled_part_fails():
    short = parts()
    short["dtc_delays"] = short["dtc_delays"][:100]
    with pytest.raises(BenchError, match="dtc_delays"):
        bench.assemble(short)
    broken = parts()
    broken["curves"][30][1][4] = np.nan
    with pytest.raises(BenchError, match="curves"):
        bench.assemble(broken)
    missing_column = parts()
    missing_column["band_fractions"] = np.array([0.4, 0.5])
    with pytest.raises(BenchError, match="0.6"):
        bench.assemble(missing_column)


def test_unmeasured_choice_fails():
    blocks = bench.assemble(parts())
    bench.check_choice(blocks, model.Choice(band=30, trim=3, counts=None, trim_counts=()), 25.8)
    with pytest.raises(BenchError, match="band 31"):
        bench.check_choice(blocks, model.Choice(band=31, trim=3, counts=None, trim_counts=()), 25.8)
    with pytest.raises(BenchError, match="trim 4"):
        bench.check_choice(blocks, model.Choice(band=30, trim=4, counts=None, trim_counts=()), 25.8)


# linear against modulation

def test_agreement_within_tolerance_passes():
    bench.check_agreement(25.8, (5.0e6, 60.0), (5.3e6, 57.0))
    bench.check_agreement(25.8, (5.0e6, 60.0), (4.7e6, 63.0))


@pytest.mark.parametrize("checked", [(5.6e6, 60.0), (4.4e6, 60.0), (5.0e6, 54.0), (5.0e6, 66.0)])
def test_disagreement_fails(checked):
    with pytest.raises(BenchError, match="N.f 25.8"):
        bench.check_agreement(25.8, (5.0e6, 60.0), checked)


# fraction words

def test_words_hold_the_near_integer_words():
    plan = bench.fraction_words()
    assert sorted(plan) == [20, 25]
    above, below = set(plan[20].tolist()), set(plan[25].tolist())
    assert set(range(1, 65)) <= above
    assert set(range(17, 401)) <= above
    assert set(range(65472, 65536)) <= below
    assert 52429 in below
    for words in plan.values():
        assert words.min() > 0 and words.max() < 65536
        assert np.all(np.diff(words) > 0)


def test_words_follow_the_n_f_values():
    plan = bench.fraction_words(ordinary=0, n_f_values=(21.5, 23.0))
    assert sorted(plan) == [21, 22]
    assert 32768 in plan[21] and 1 in plan[21] and 65535 in plan[22]


def test_words_spread_ordinary_words_by_count():
    near = bench.fraction_words(ordinary=0, n_f_values=(20.0, 26.0))
    plan = bench.fraction_words(ordinary=32, n_f_values=(20.0, 26.0))
    ordinary = np.sort(np.concatenate([np.setdiff1d(plan[key], near[key]) for key in plan]))
    assert ordinary.size == 32
    assert np.setdiff1d(plan[20], near[20]).size == 16
    assert not any(lms.held(word) for word in ordinary)
    assert np.ptp(np.diff(ordinary)) <= 1


# spur chunks

def test_spur_worst_takes_the_highest_word_in_both_orders():
    results = [(20, np.array([1, 2]), [-48.0, -52.0], None), (25, np.array([65535]), [-41.5], None),
               (20, np.array([400]), [-44.0], None)]
    assert bench.spur_worst(bench.spur_levels(results)) == (25, 65535, -41.5)
    assert bench.spur_worst(bench.spur_levels(results[::-1])) == (25, 65535, -41.5)


def test_spur_chunk_that_failed_fails_the_sweep():
    results = [(20, np.array([1, 2]), [-48.0, -50.0], None), (25, np.array([64511]), None, "the LMS did not settle")]
    with pytest.raises(BenchError, match="1 of 2 chunks.*64511.*did not settle"):
        bench.spur_levels(results)


def test_run_chunks_collects_the_unsettled_words(monkeypatch):
    def fake(blocks, integer, words, screen, noises):
        return [-50.0 - word for word in words], None, [int(word) for word in words if word % 2]
    monkeypatch.setattr(bench, "spur_chunk", fake)
    unsettled = set()
    plan = {20: np.array([2, 3, 4, 5]), 25: np.array([65534])}
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        results = bench.run_chunks(None, plan, True, 2, pool, unsettled)
    assert unsettled == {(20, 3), (20, 5)}
    assert sorted(len(words) for _, words, _, _ in results) == [1, 2, 2]
    assert bench.spur_worst(bench.spur_levels(results)) == (20, 2, -52.0)


def test_spur_levels_refuse_a_short_or_broken_chunk():
    with pytest.raises(BenchError, match="1 lines for 2 words"):
        bench.spur_levels([(20, np.array([1, 2]), [-48.0], None)])
    with pytest.raises(BenchError, match="word 2"):
        bench.spur_levels([(20, np.array([1, 2]), [-48.0, np.nan], None)])
    with pytest.raises(BenchError, match="no words"):
        bench.spur_levels([])


def test_confirmation_takes_the_words_near_the_highest_line():
    levels = {(20, 169): -42.6, (20, 300): -44.5, (20, 5): -51.0, (25, 65495): -43.4, (25, 65535): -45.0}
    plan = bench.confirm_plan(levels, margin=2.0)
    assert {integer: words.tolist() for integer, words in plan.items()} == {20: [169, 300], 25: [65495]}
    swapped = {(integer, word): -90.0 - value for (integer, word), value in levels.items()}
    assert {integer: words.tolist() for integer, words in bench.confirm_plan(swapped, 2.0).items()} == {20: [5]}


# filter

def admittance(frequencies, r, c1, c2):
    omega = 2 * np.pi * np.asarray(frequencies, float)
    return 1j * omega * c2 + 1 / (r + 1 / (1j * omega * c1))


def test_filter_fit_returns_the_elements():
    frequencies = 10.0 ** np.arange(3, 10)
    found = bench.fit_filter(frequencies, admittance(frequencies, 5.76e3, 44.4e-12, 1.8e-12))
    assert found["r_filter"] == pytest.approx(5.76e3, rel=1e-4)
    assert found["c1"] == pytest.approx(44.4e-12, rel=1e-4)
    assert found["c2"] == pytest.approx(1.8e-12, rel=1e-4)


def test_filter_fit_reads_switch_leakage():
    frequencies = 10.0 ** np.arange(3, 10)
    found = bench.fit_filter(frequencies, admittance(frequencies, 5.76e3, 44.4e-12, 1.8e-12) + 6e-9)
    assert found["leakage"] == pytest.approx(6e-9, rel=0.05)
    assert found["c1"] == pytest.approx(44.4e-12, rel=1e-3)


def test_filter_that_is_not_r_c1_beside_c2_fails():
    frequencies = 10.0 ** np.arange(3, 10)
    extra = admittance(frequencies, 4.8e3, 37e-12, 1.5e-12) + 1 / 20e3
    with pytest.raises(BenchError, match="miss"):
        bench.fit_filter(frequencies, extra)


def test_filter_sweep_without_its_points_fails():
    frequencies = 10.0 ** np.arange(3, 8)
    with pytest.raises(BenchError, match="1e\\+09"):
        bench.fit_filter(frequencies, admittance(frequencies, 4.8e3, 37e-12, 1.5e-12))


# band search

def band_table(top_hz, span=0.1):
    """Band rows at 0.4 and 0.6 vdd whose period grows linearly with the band code."""
    codes = np.arange(bench.BANDS)
    fast = top_hz / (1 + 0.027 * codes) ** 1.1
    return np.column_stack([fast * (1 + span / 2), fast * (1 - span / 2)])


def choice(table, goal):
    counts = [np.array([seq.count(hz, seq.SEARCH_WINDOW) for hz in table[:, column]], np.int64) for column in (1, 0)]
    return seq.choose_band(counts[0], counts[1], goal)


@pytest.mark.parametrize("top_hz", [13.7e9, 9.0e9, 7.4e9, 6.0e9, 5.1e9, 30e9])
def test_band_search_choice_equals_the_full_table(top_hz):
    full = band_table(top_hz)
    clusters = bench.search_goals()
    probed = []

    def probe(bands):
        probed.append(list(bands))
        return {band: full[band] for band in bands}

    rows, filled = bench.search_bands(probe, clusters)
    print(f"top {top_hz / 1e9:g} GHz: {len(rows)} bands in {len(probed)} rounds")
    assert len(rows) < 30
    for goals in clusters:
        for goal in range(goals[0], goals[-1] + 1):
            assert choice(filled, goal) == choice(full, goal), goal
    for band in rows:
        assert np.array_equal(filled[band], full[band])


def test_band_search_reads_the_measured_rows_only():
    full = band_table(13.7e9)
    rows, filled = bench.search_bands(lambda bands: {band: full[band] for band in bands}, [[320, 335]])
    band, failed = choice(full, 320)
    assert not failed and band in rows and band + 1 in rows
    unmeasured = [band for band in range(bench.BANDS) if band not in rows]
    assert unmeasured and all(filled[band][0] < full[band][0] for band in unmeasured if band < 63)


def test_band_fill_needs_the_slowest_band():
    full = band_table(13.7e9)
    with pytest.raises(BenchError, match="band 63"):
        bench.fill_table({0: full[0], 30: full[30]})


def test_search_goals_cover_every_word_of_the_sweep():
    clusters = bench.search_goals()
    goals = {goal for cluster in clusters for goal in cluster}
    for integer, words in bench.fraction_words().items():
        assert {seq.target(integer, int(word)) for word in words} <= goals
    assert {seq.target(20, 0), seq.target(25, 52429), seq.target(26, 0)} <= goals
    assert all(cluster == sorted(cluster) and cluster[-1] - cluster[0] < 16 for cluster in clusters)


def test_detector_from_seven_halvings_within_its_cells(monkeypatch):
    from jabtick.benches import bbpd

    asked = []

    def prober(corner, folder, detectors):
        def decide(probes):
            asked.extend(probes)
            return [(offset, -9.24e-12 + 1.787e-12 * detectors[index][0] - offset > 0) for index, offset in probes]
        return decide

    monkeypatch.setattr(bbpd, "Prober", prober)
    parts = bench.measure_detector(None, "/tmp")
    print(f"# {parts['bbpd_offset'] * 1e12:+.3f} ps at code 0, {parts['bbpd_step'] * 1e12:.4f} ps a code "
          f"from {len(asked)} probes")
    assert parts["bbpd_offset"] == pytest.approx(-9.24e-12, abs=0.375e-12)
    assert parts["bbpd_step"] == pytest.approx(1.787e-12, abs=0.05e-12)
    assert len(asked) == 15


def test_each_integer_takes_the_noise_of_the_nearest_measured_n_f():
    noises = {20.0: "low", 25.8: "high"}
    assert [bench.nearest_noise(noises, integer) for integer in (20, 22, 23, 26)] == ["low", "low", "high", "high"]


def test_reset_overlap_is_read_from_the_charge_table_of_the_bench_trim(monkeypatch, tmp_path):
    from jabtick.benches import pump_noise

    ran, read = [], []
    monkeypatch.setattr(pump_noise, "measure_duty", lambda corner, folder: ran.append(folder) or 0.01)
    monkeypatch.setattr(pump_noise, "overlap_duty", lambda corner, table: read.append(table) or 0.02)
    monkeypatch.setattr(bench.spice, "read_table", lambda path, columns: str(path))
    trim = pump_noise.BENCH_TRIM
    assert bench.reset_duty(None, tmp_path / "duty", {trim: None, trim + 1: None}, tmp_path) == 0.02
    assert read == [str(bench.charge_folder(tmp_path, trim) / "cp.txt")] and not ran
    assert bench.reset_duty(None, tmp_path / "duty", {trim + 1: None}, tmp_path) == 0.01
    assert bench.reset_duty(None, tmp_path / "duty", {trim: None}) == 0.01
    print(f"# read {len(read)} charge table, ran {len(ran)} overlap runs")
    assert ran == [tmp_path / "duty"] * 2


def test_integer_steps_measure_their_own_bands_and_trims(monkeypatch, tmp_path):
    """The steps' blocks add the rows, curves and tables that the steps read and keep the bench's own."""
    from jabtick.benches import cp, vco
    from jabtick.model import synthetic

    full = synthetic.load(bench.spice.ROOT / "tests" / "cases" / "repaired_loop.json", "tt")
    levels = list(full.band_fractions)

    def sweep(corner, folder, bands, fractions):
        return np.array([[np.interp(level, levels, full.band_hz[band]) for level in fractions] for band in bands])

    swept, charged = [], []
    monkeypatch.setattr(vco, "sweep", lambda corner, folder, bands, fractions: swept.append(
        (list(bands), len(fractions))) or sweep(corner, folder, bands, fractions))
    monkeypatch.setattr(cp, "charge_curve", lambda corner, folder, trim, offsets, level: charged.append(trim)
                        or -full.pump_currents[trim] * offsets)

    # the bench's blocks: rows of its own search, curves at N.f = 20.0 and 25.8 only, one charge table
    rows, table = bench.search_bands(lambda bands: {band: sweep(None, None, [band], bench.FORCE_FRACTIONS)[0]
                                                    for band in bands}, bench.search_goals())
    own = model.Blocks(**{**full.__dict__, "band_fractions": np.array(bench.FORCE_FRACTIONS), "band_hz": table,
                          "curves": {28: (np.array(bench.CURVE_FRACTIONS),
                                          sweep(None, None, [28], bench.CURVE_FRACTIONS)[0])},
                          "pump_tables": {4: (bench.OFFSETS.copy(), -full.pump_currents[4] * bench.OFFSETS)}})
    stepping = bench.measure_steps(None, tmp_path, own, sorted(rows))
    print(f"# curves swept {swept}, charge tables at trims {charged}")
    curves = [bands for bands, size in swept if size == len(bench.CURVE_FRACTIONS)]
    assert len(curves) == 1 and 28 not in curves[0] and 4 not in charged
    for band in rows:
        assert np.array_equal(stepping.band_hz[band], own.band_hz[band])
    assert list(own.curves) == [28] and list(own.pump_tables) == [4]
    for start, goal in bench.INTEGER_STEPS:
        bands, trims = bench.step_trims(stepping, start, goal)
        assert bands <= set(stepping.curves) and trims <= set(stepping.pump_tables)
