"""Decks, raw files and decision reading of the offset benches, without the kit."""

import math
import os
import subprocess
import sys
import threading
import time

import numpy as np
import pytest

from glevo import MeasureError, cpu_gate, offset_bench as bench, sss, sss_synthetic

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VDD = 1.8


def setting(tmp_path):
    return bench.Setting(folder=str(tmp_path), header="/kit/header.spice", netlist="/cells/cells.spice",
                         vdd=VDD, corner="typical")


# deck

def test_deck_order_and_loads(tmp_path):
    schedule = [(bench.LOW_TAP, 18.0), (bench.LOW_TAP, -18.0)]
    text = bench.deck_text("Offset check", setting(tmp_path), 1234, 3.5, schedule, 20, True)
    lines = text.splitlines()
    assert lines[0] == "Offset check"
    # ngspice keeps the first seed, and parameters after the header override it
    seed = lines.index(".option seed=1234")
    header = lines.index(".include /kit/header.spice")
    assert seed < header < lines.index(".param mc_mm_switch=1") < lines.index(".include /cells/cells.spice")
    assert header < lines.index(".param mismatch_factor=3.5")
    assert "set num_threads=1" in lines
    assert sum(line.endswith("glevo_comparator") for line in lines) == 20
    assert sum(" glevo_bias" in line for line in lines) == 1
    assert "x19 in19 ref19 latch1 cancel1 0 avdd vbn t19 avdd 0 glevo_comparator" in lines
    assert "ct19 t19 0 12f" in lines and "rref19 tap ref19 250" in lines and "cref19 ref19 0 1p" in lines
    assert "ghold19 input in19 cur={v(hold_control)*(v(input)-v(in19))/100}" in lines
    assert "xhold19 in19 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21" in lines
    assert "cwire19 in19 0 50f" in lines
    assert not any(line.startswith("rin") for line in lines)
    assert sum(line.startswith("xdrive") for line in lines) == 4 * 2
    assert sum(line.startswith("xcancel") for line in lines) == 4 * 2
    assert "v(x19.pre_p)" in text and "v(x19.pre_n)" in text


def test_deck_input_levels():
    text = bench.pwl([1.0, 1.0, 1.2], 0.9)
    points = [float(value) for value in text.split()]
    times, levels = points[0::2], points[1::2]
    # cycle 1 takes its level 2.5 ns into cycle 0, after that cycle's decision
    assert times[1] == pytest.approx(bench.INPUT_MOVE)
    assert levels[:3] == [0.9, 0.9, 1.0]
    assert times[3] == pytest.approx(2 * bench.PERIOD + bench.INPUT_MOVE)
    assert levels[-1] == 1.2


def test_overdrive_sign_in_deck(tmp_path):
    schedule = [(1.4625, 18.0), (1.4625, -18.0)]
    text = bench.deck_text("Sign check", setting(tmp_path), 1, 1, schedule, 1, False)
    source = next(line for line in text.splitlines() if line.startswith("vinput"))
    assert "0 1.480500" in source and "1.444500" in source


# raw files

def write_raw(path, names, data):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(data)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\nBinary:\n").encode())
        handle.write(np.asarray(data, dtype="<f8").tobytes())
    return path


def cycle_vectors(decided, cycles, count, decide_after=0.3e-9, preamp=None):
    """Latch and t waves: t takes decided[i][c] decide_after past latch rise c."""
    time = np.linspace(0, cycles * bench.PERIOD + 2 * bench.EDGE, 20001)
    vectors = {"time": time}
    latch = np.zeros_like(time)
    for cycle in range(cycles):
        start = cycle * bench.PERIOD
        latch = np.maximum(latch, np.interp(time, [start + 0.7e-9, start + 0.8e-9, start + 3.95e-9, start + 4.05e-9],
                                            [0, VDD, VDD, 0], left=0, right=0))
    vectors["latch0"] = latch
    for index in range(count):
        wave = np.zeros_like(time)
        for cycle in range(cycles):
            change = cycle * bench.PERIOD + bench.LATCH_RISE + decide_after
            wave = np.where(time >= change, VDD * decided[index][cycle], wave)
        vectors[f"t{index}"] = wave
        if preamp is not None:
            vectors[f"x{index}.pre_p"] = np.full_like(time, 0.9 + 1e-3 * preamp[index] / 2)
            vectors[f"x{index}.pre_n"] = np.full_like(time, 0.9 - 1e-3 * preamp[index] / 2)
    return vectors


def test_raw_round_trip(tmp_path):
    vectors = cycle_vectors([[1, 0], [0, 1]], 2, 2)
    names = ["time", "v(latch0)", "v(t0)", "v(t1)"]
    data = np.column_stack([vectors["time"], vectors["latch0"], vectors["t0"], vectors["t1"]])
    read = bench.read_raw(write_raw(tmp_path / "wave.raw", names, data))
    assert set(read) == {"time", "latch0", "t0", "t1"}
    assert np.array_equal(read["t1"], vectors["t1"])


def test_raw_refuses_truncated_and_text(tmp_path):
    names = ["time", "v(t0)"]
    path = write_raw(tmp_path / "wave.raw", names, np.ones((10, 2)))
    content = path.read_bytes()
    path.write_bytes(content[:-8])
    with pytest.raises(MeasureError, match="values for"):
        bench.read_raw(path)
    path.write_text("Title: x\nValues:\n0 0\n")
    with pytest.raises(MeasureError, match="not a binary raw"):
        bench.read_raw(path)
    with pytest.raises(MeasureError, match="cannot read"):
        bench.read_raw(tmp_path / "absent.raw")


# decisions

def test_decisions_are_read_before_latch_falls():
    decided = [[1, 0], [0, 1], [1, 1]]
    vectors = cycle_vectors(decided, 2, 3, preamp=[12.0, -7.0, 3.0])
    result, preamp = bench.decisions(vectors, 3, 2, VDD)
    assert result.tolist() == decided
    assert preamp[:, 0] == pytest.approx([12.0, -7.0, 3.0])


def test_late_decision_still_counts():
    # a decision 2 ns after latch rises is still read
    decided = [[1, 0]]
    vectors = cycle_vectors(decided, 2, 1, decide_after=2.0e-9)
    result, _ = bench.decisions(vectors, 1, 2, VDD)
    assert result.tolist() == decided


def test_decisions_refuse_wrong_latch():
    vectors = cycle_vectors([[1, 0, 1]], 3, 1)
    with pytest.raises(MeasureError, match="latch rose 3 times in 2 cycles"):
        bench.decisions(vectors, 1, 2, VDD)
    del vectors["t0"]
    with pytest.raises(MeasureError, match="t0 missing"):
        bench.decisions(vectors, 1, 3, VDD)


# failures

def test_failed_simulation_raises(tmp_path):
    text = "Broken deck\nr1 a 0 1k\nxmissing a b no_such_cell\n.control\ntran 1n 10n\nwrite wave.raw\n.endc\n.end\n"
    with pytest.raises(MeasureError, match="ngspice"):
        bench.simulate(str(tmp_path / "broken"), text, 1)


def test_command_needs_environment(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["PYTHONPATH"] = ROOT
    done = subprocess.run([sys.executable, "-m", "glevo.offset_bench", "tail"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr


def test_command_refuses_unknown_kind():
    done = subprocess.run([sys.executable, "-m", "glevo.offset_bench", "plain"], cwd=ROOT,
                          env=dict(os.environ, PYTHONPATH=ROOT), capture_output=True, text=True)
    assert done.returncode != 0


# seeds

def test_seed_book_hands_out_distinct_seeds():
    book = bench.SeedBook(1000)
    seeds = [book.take(f"deck {number}") for number in range(5)]
    assert seeds == [1000, 1001, 1002, 1003, 1004]
    assert book.claim(2000, "other deck") == 2000


def test_seed_book_refuses_a_repeated_seed():
    # the old plan gave scale k the seeds from 2000 + 100 k, so scale 1 deck 0 drew scale 0 deck 100's seed
    book = bench.SeedBook(2000)
    for number in range(375):
        book.take(f"tail_s0 deck {number}")
    with pytest.raises(MeasureError, match="seed 2100 of tail_s1 deck 0 was already drawn by tail_s0 deck 100"):
        book.claim(2100, "tail_s1 deck 0")


def fake_deck(seen, delays=None):
    """Stand-in for ngspice: decisions and preamp outputs that follow from the deck's seed alone."""
    def simulate_deck(folder, deck):
        seen.append((folder, deck.seed))
        if delays is not None:
            time.sleep(delays[deck.seed % len(delays)])
        generator = np.random.default_rng(deck.seed)
        result = generator.integers(0, 2, size=(deck.count, len(deck.schedule)))
        preamp = generator.normal(0.0, 10.0, size=(deck.count, len(deck.schedule)))
        return result, preamp, False, 1.0
    return simulate_deck


def test_every_deck_of_a_bench_draws_its_own_seed(tmp_path):
    seen = []
    runner = bench.Runner(setting(tmp_path), bench.TAIL_SEED, 2, fake_deck(seen))
    runner.batch("pilot", 1, [(bench.LOW_TAP, 0.0)] * 3, bench.PILOT_SAMPLES, True)
    for number, scale in enumerate([2.7, 3.1, 3.6, 4.1]):
        runner.batch(f"tail_s{number}", scale, [(bench.LOW_TAP, 18.0), (bench.LOW_TAP, -18.0)], 100, True)
    seeds = [seed for _, seed in seen]
    decks = bench.PILOT_SAMPLES // bench.DECK_SAMPLES + 4 * math.ceil(100 / bench.DECK_SAMPLES)
    assert len(seeds) == runner.decks == decks
    assert len(set(seeds)) == decks
    assert set(runner.seeds.owners) == set(seeds)


def test_runner_refuses_a_seed_drawn_before(tmp_path):
    runner = bench.Runner(setting(tmp_path), 1000, 1, fake_deck([]))
    runner.seeds.claim(1003, "an earlier deck")
    with pytest.raises(MeasureError, match="seed 1003 of plain deck 3 was already drawn"):
        runner.batch("plain", 1, [(bench.LOW_TAP, 5.0)], 40, False)


# pool

def test_results_do_not_depend_on_the_worker_count(tmp_path):
    schedule = [(bench.LOW_TAP, 18.0), (bench.LOW_TAP, -18.0)]
    results = []
    for workers in (1, 3, 5):
        seen = []
        runner = bench.Runner(setting(tmp_path), 1000, workers, fake_deck(seen, delays=[0.004, 0.0, 0.002]))
        results.append(runner.batch("tail_s0", 3.0, schedule, 83, True))
        assert {folder for folder, _ in seen} <= {str(tmp_path / f"worker{index}") for index in range(workers)}
        assert sorted(seed for _, seed in seen) == list(range(1000, 1011))
    for decided, preamp in results[1:]:
        assert np.array_equal(decided, results[0][0])
        assert np.array_equal(preamp, results[0][1])
    assert results[0][0].shape == (83, 2)


def test_a_worker_folder_holds_one_deck_at_a_time(tmp_path):
    busy, clashes = set(), []
    lock = threading.Lock()

    def simulate_deck(folder, deck):
        with lock:
            if folder in busy:
                clashes.append(folder)
            busy.add(folder)
        time.sleep(0.002)
        with lock:
            busy.discard(folder)
        return np.zeros((deck.count, 1), dtype=int), np.zeros((deck.count, 1)), False, 0.5

    runner = bench.Runner(setting(tmp_path), 1, 3, simulate_deck)
    runner.batch("plain", 1, [(bench.LOW_TAP, 5.0)], 200, False)
    assert clashes == []
    assert runner.cpu["plain"] == pytest.approx(0.5 * 25)


def test_a_failed_deck_stops_the_batch(tmp_path):
    def simulate_deck(folder, deck):
        if deck.number == 4:
            raise MeasureError(f"ngspice failed in {folder}")
        return np.zeros((deck.count, 1), dtype=int), np.zeros((deck.count, 1)), False, 0.0

    runner = bench.Runner(setting(tmp_path), 1, 2, simulate_deck)
    with pytest.raises(MeasureError, match="ngspice failed"):
        runner.batch("plain", 1, [(bench.LOW_TAP, 5.0)], 80, False)


def test_pool_plan():
    width, gate = bench.pool_plan({}, cpus={0, 1, 2, 3, 4, 5, 6, 7})
    assert width == 8 and gate.cpus == frozenset(range(8))
    width, gate = bench.pool_plan({}, cpus={2, 5})
    assert width == 2 and gate.cpus == frozenset({2, 5})
    assert bench.pool_plan({"GLEVO_WORKERS": "3"}, cpus=set(range(8))) == (3, None)
    for text in ("0", "two", "-1"):
        with pytest.raises(MeasureError, match="GLEVO_WORKERS"):
            bench.pool_plan({"GLEVO_WORKERS": text}, cpus=set(range(8)))


def test_gated_pool_gives_the_same_results_and_holds_decks_back(tmp_path):
    schedule = [(bench.LOW_TAP, 18.0), (bench.LOW_TAP, -18.0)]
    inside, peak = [0], [0]
    lock = threading.Lock()
    seen = []
    plain = fake_deck(seen)

    def simulate_deck(folder, deck):
        with lock:
            inside[0] += 1
            peak[0] = max(peak[0], inside[0])
        time.sleep(0.003)
        with lock:
            inside[0] -= 1
        return plain(folder, deck)

    # six workers on eight CPUs, five of them busy with other jobs
    gate = cpu_gate.Gate(range(8), others=lambda: 5, pause=0.001)
    gated = bench.Runner(setting(tmp_path), 1000, 6, simulate_deck, gate).batch("tail_s0", 3.0, schedule, 83, True)
    alone = bench.Runner(setting(tmp_path), 1000, 1, fake_deck([])).batch("tail_s0", 3.0, schedule, 83, True)
    assert peak[0] == 3
    assert np.array_equal(gated[0], alone[0]) and np.array_equal(gated[1], alone[1])


# verify mode

def gaussian_tail(tmp_path, mean, sigma, simulate_deck=None, seed=3):
    seen = []
    plain = sss_synthetic.gaussian_deck(mean, sigma, seed)

    def recorded(folder, deck):
        seen.append(deck)
        return (simulate_deck or plain)(folder, deck)

    figures, notes = bench.tail_bench(setting(tmp_path), 2, simulate_deck=recorded)
    return figures, notes, seen


def test_verify_stops_and_judges_the_bound(tmp_path):
    figures, notes, seen = gaussian_tail(tmp_path, -0.1, 2.8)
    assert figures["scale_samples"] == bench.VERIFY_SAMPLES
    assert figures["p_fail"] == figures["p_fail_upper"] < bench.STOP_BOUND
    stopped = next(note for note in notes if note.startswith("verify mode stopped"))
    point = float(stopped.split("point estimate ")[1].split(",")[0])
    assert point < figures["p_fail"]
    assert "three-parameter check" in stopped
    tail_decks = [deck for deck in seen if deck.label.startswith("tail_s")]
    assert len(tail_decks) == bench.TAIL_SCALES * bench.VERIFY_SAMPLES // bench.DECK_SAMPLES
    assert "ngspice CPU seconds: pilot" in notes[-1]


def test_verify_fills_on_new_seeds_at_the_same_scales(tmp_path):
    figures, notes, seen = gaussian_tail(tmp_path, -0.6, 3.6)
    assert figures["scale_samples"] == bench.TAIL_SAMPLES
    assert figures["p_fail"] < figures["p_fail_upper"]
    assert any(note.startswith("verify mode filled") for note in notes)
    seeds = [deck.seed for deck in seen]
    assert len(seeds) == len(set(seeds)) == 15 + bench.TAIL_SCALES * bench.TAIL_SAMPLES // bench.DECK_SAMPLES

    # the fill keeps each scale and carries on the deck numbers and seeds where the first stage stopped;
    # the two pool threads record their decks in the order they start, which the host may swap, so
    # the decks are put in their numbers' order before the numbers and seeds are compared
    first = bench.VERIFY_SAMPLES // bench.DECK_SAMPLES
    for number in range(bench.TAIL_SCALES):
        decks = sorted((deck for deck in seen if deck.label == f"tail_s{number}"), key=lambda deck: deck.number)
        assert len({deck.scale for deck in decks}) == 1
        assert [deck.number for deck in decks] == list(range(len(decks)))
        assert [deck.seed for deck in decks] == list(range(decks[0].seed, decks[0].seed + len(decks)))
        assert decks[first].seed == decks[0].seed + first
    with open(tmp_path / "tail_run.csv") as handle:
        assert sum(1 for _ in handle) == 1 + bench.TAIL_SCALES * bench.TAIL_SAMPLES


def test_filled_run_reads_as_one_run_at_full_count(tmp_path):
    def runs(folder):
        folder.mkdir()
        runner = bench.Runner(setting(folder), bench.TAIL_SEED, 1, sss_synthetic.gaussian_deck(0.0, 3.6, 9))
        return bench.tail_plan(runner)[2]

    staged = runs(tmp_path / "staged")
    staged.fill(bench.VERIFY_SAMPLES)
    assert staged.fill(bench.TAIL_SAMPLES) == runs(tmp_path / "whole").fill(bench.TAIL_SAMPLES)
    with pytest.raises(MeasureError, match="cannot fill"):
        staged.fill(bench.TAIL_SAMPLES)


def test_batch_stand_in_and_memory_run_match_the_pool_and_run_file(tmp_path):
    def runs(folder, **stand_in):
        folder.mkdir()
        runner = bench.Runner(setting(folder), bench.TAIL_SEED, 2, **stand_in)
        return runner, bench.tail_plan(runner)[2]

    pooled, on_file = runs(tmp_path / "file", simulate_deck=sss_synthetic.gaussian_deck(0.0, 3.6, 9))
    batched, in_memory = runs(tmp_path / "memory", simulate_batch=sss_synthetic.gaussian_decks(0.0, 3.6, 9),
                              run_files=False)
    for samples in (bench.VERIFY_SAMPLES, bench.TAIL_SAMPLES):
        read, held = on_file.fill(samples), in_memory.fill(samples)
        assert [(item.scale, item.samples, item.high_failures, item.low_failures) for item in held] == \
            [(item.scale, item.samples, item.high_failures, item.low_failures) for item in read]
        # the run file holds preamp outputs to 10 nV
        assert [item.spread_mv for item in held] == pytest.approx([item.spread_mv for item in read], rel=1e-6)
    assert os.listdir(tmp_path / "memory") == []
    assert batched.seeds.owners == pooled.seeds.owners and batched.decks == pooled.decks
    assert set(batched.cpu) == set(pooled.cpu)


def test_memory_run_refuses_garbled_and_empty_batches(tmp_path):
    plain = sss_synthetic.gaussian_decks(-0.1, 2.8, 3)

    def garbled(decks):
        decided, preamp = plain(decks)
        if decks[0].label.startswith("tail_s"):
            decided[9, 1] = 2
        return decided, preamp

    def empty(decks):
        decided, preamp = plain(decks)
        return (decided[:0], preamp[:0]) if decks[0].label.startswith("tail_s") else (decided, preamp)

    for simulate_batch, message in [(garbled, r"tail run line 11: decisions must be 0 or 1 \([\d.]+, 9, 1, 2, "),
                                    (empty, "tail run holds no samples")]:
        runner = bench.Runner(setting(tmp_path), bench.TAIL_SEED, 1, simulate_batch=simulate_batch, run_files=False)
        with pytest.raises(MeasureError, match=message):
            bench.verify(bench.tail_plan(runner)[2].fill, replicates=50)


class FakeFill:
    def __init__(self):
        self.asked = []

    def __call__(self, samples):
        self.asked.append(samples)
        return samples


@pytest.mark.parametrize("bound, stopped", [
    (bench.STOP_BOUND, False),
    (math.nextafter(bench.STOP_BOUND, 0.0), True),
])
def test_stopping_bound_is_strict(monkeypatch, bound, stopped):
    def estimate(tallies, reference, replicates):
        return sss.Estimate(p_fail=bound / 3, p_fail_upper=bound, p_high=bound / 6, p_low=bound / 6,
                            z_high=6.0, z_low=6.0, p_sun=None)

    monkeypatch.setattr(bench.sss, "estimate", estimate)
    fill = FakeFill()
    verdict = bench.verify(fill)
    assert verdict.stopped is stopped
    assert fill.asked == ([bench.VERIFY_SAMPLES] if stopped else [bench.VERIFY_SAMPLES, bench.TAIL_SAMPLES])
    assert verdict.p_fail == (bound if stopped else bound / 3)
    assert verdict.first_bound == bound


def spoiled(mean, sigma, spoil):
    plain = sss_synthetic.gaussian_deck(mean, sigma, 3)

    def simulate_deck(folder, deck):
        decided, preamp, fallback, cpu = plain(folder, deck)
        if deck.label.startswith("tail_s"):
            decided, preamp = spoil(deck, decided, preamp)
        return decided, preamp, fallback, cpu
    return simulate_deck


def test_verify_refuses_garbled_and_empty_runs(tmp_path):
    def garbled(deck, decided, preamp):
        decided = decided.copy()
        decided[0, 0] = 2
        return decided, preamp

    def empty(deck, decided, preamp):
        return decided[:0], preamp[:0]

    def garbled_fill(deck, decided, preamp):
        return garbled(deck, decided, preamp) if deck.number >= 125 else (decided, preamp)

    for mean, sigma, spoil, message in [(-0.1, 2.8, garbled, "decisions must be 0 or 1"),
                                        (-0.1, 2.8, empty, "no samples"),
                                        (-0.6, 3.6, garbled_fill, "decisions must be 0 or 1")]:
        with pytest.raises(MeasureError, match=message):
            bench.tail_bench(setting(tmp_path), 1, simulate_deck=spoiled(mean, sigma, spoil))


def test_verify_does_not_stop_on_a_scale_without_failures(tmp_path):
    # a tail too deep for the scales is refused, never judged by a bound
    def no_failures(deck, decided, preamp):
        return np.column_stack([np.ones(deck.count), np.zeros(deck.count)]).astype(int), preamp

    with pytest.raises(MeasureError, match="no failures"):
        bench.tail_bench(setting(tmp_path), 1, simulate_deck=spoiled(-0.1, 2.8, no_failures))


def test_seed_ranges():
    assert bench.seed_ranges([5, 1, 2, 3, 7, 8]) == "1 to 3, 5, 7 to 8"
