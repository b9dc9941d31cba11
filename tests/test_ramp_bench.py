"""Two-pass ramp on made-up converters, whose decks are read back by a stand-in for ngspice."""

import os
import re

import numpy as np
import pytest

from glevo import MeasureError, post, ramp_bench

VDD = 1.8
FINE = ramp_bench.FINE
PERIOD = ramp_bench.PERIOD


def on_midpoints(transitions):
    """Move transitions onto midpoints between fine levels, where the staircase places them exactly."""
    transitions = np.asarray(transitions, dtype=float)
    return ramp_bench.START + (np.floor((transitions - ramp_bench.START) / FINE) + 0.5) * FINE


def ideal_transitions():
    return on_midpoints(post.VREFN + post.LSB * np.arange(1, 16))


def staircase_pwl(text):
    """Times and volts of the deck's vsrc, read from its PWL lines."""
    body = text[text.index("vsource vsrc 0 pwl("):]
    body = body[:body.index("+ )")]
    numbers = re.findall(r"(\d[\d.e+-]*?)(n?)(?=\s|$)", body.replace("vsource vsrc 0 pwl(", ""))
    values = [float(number) * (1e-9 if unit else 1.0) for number, unit in numbers]
    return np.array(values[0::2]), np.array(values[1::2])


class Converter:
    """Stand-in for ngspice: a converter whose code follows its transitions, with reads that can tip.

    tips maps (pass label, level index) to a code that this pass reads there instead.
    """

    def __init__(self, transitions, tips=None, preamp_shift=0.0, fallback=(), drop=()):
        self.transitions = np.asarray(transitions)
        self.tips = tips or {}
        self.preamp_shift = preamp_shift
        self.fallback = fallback
        self.drop = drop
        self.decks = {}

    def __call__(self, folder, text, cycles):
        label = folder.rstrip("/").split("/")[-1]
        self.decks[label] = text
        stop = ramp_bench.CLOCK_DELAY + cycles * PERIOD
        time = np.arange(0.0, stop + 1e-12, 20e-12)
        rises = ramp_bench.CLOCK_DELAY + PERIOD * np.arange(cycles)
        clock = np.zeros_like(time)
        for rise in rises:
            clock = np.maximum(clock, np.interp(time, [rise, rise + 100e-12, rise + PERIOD / 2, rise + PERIOD / 2 + 100e-12],
                                                [0, VDD, VDD, 0], left=0, right=0))
        pwl_t, pwl_v = staircase_pwl(text)
        vsrc = np.interp(time, pwl_t, pwl_v)

        # each edge samples vsrc and its code appears two edges later
        sampled = np.interp(rises + 50e-12, pwl_t, pwl_v)
        codes = [int(np.sum(self.transitions <= level)) for level in sampled]
        for number, level in enumerate(sampled):
            index = int(round((level - ramp_bench.START) / FINE))
            if number >= ramp_bench.FLUSH_EDGES and (label, index) in self.tips:
                codes[number] = self.tips[(label, index)]
        shown = np.zeros(len(time), dtype=int)
        for number, code in enumerate(codes):
            shown[time >= rises[number] + post.LATENCY * PERIOD - 0.25 * PERIOD] = code
        vectors = {"time": time, "clk": clock, "vsrc": vsrc, "en": np.full_like(time, VDD)}
        for bit, name in zip((8, 4, 2, 1), ramp_bench.BITS):
            vectors[name] = np.where(shown & bit, VDD, 0.0)
        for number, name in enumerate(ramp_bench.preamp_nodes()):
            start = 1.2 + 0.01 * number + (self.preamp_shift if label != "coarse" else 0.0)
            vectors[name] = np.full_like(time, start)
        for name in self.drop:
            vectors.pop(name)
        return vectors, label in self.fallback, 100.0 + len(self.decks)


def setting(tmp_path):
    return ramp_bench.Setting(folder=str(tmp_path), header="/kit/header.spice", netlist="/kit/cells.spice",
                              vdd=VDD, dvdd=VDD, seed="2")


def staircase_linearity(transitions):
    """What the 1/16 LSB staircase of 240 levels would give."""
    levels = ramp_bench.volts(np.arange(240))
    codes = [int(np.sum(np.asarray(transitions) <= level)) for level in levels]
    return post.linearity(post.transition_levels(levels, codes))


def index_of(level):
    return int(round((level - ramp_bench.START) / FINE))


# known records

def test_ideal_converter_two_passes(tmp_path):
    transitions = ideal_transitions()
    converter = Converter(transitions)
    figures, notes, codes, reads = ramp_bench.ramp(setting(tmp_path), converter)
    assert list(converter.decks) == ["coarse", "fine"]

    # 61 coarse levels and 15 windows of 7 levels
    assert "periods: coarse 69, fine 113; total 182" in notes
    assert "ngspice CPU seconds: coarse 101, fine 102; total 203" in notes
    found = np.array([float(value) for value in
                      next(note for note in notes if note.startswith("transitions")).split()[2:]])
    assert np.max(np.abs(found - transitions)) < 1e-6
    assert figures["dnl_lsb"] < 0.07 and figures["inl_lsb"] < 0.07
    assert len(reads) == 15 * 7


@pytest.mark.parametrize("wide, narrow", [(4, 9), (9, 4)])
def test_largest_dnl_either_order(tmp_path, wide, narrow):
    transitions = ideal_transitions()
    transitions[wide:] += 0.375 * post.LSB
    transitions[narrow:] -= 0.25 * post.LSB
    transitions[1:14] -= 0.125 * post.LSB * np.arange(1, 14) / 14
    transitions = on_midpoints(transitions)
    figures, notes, _, _ = ramp_bench.ramp(setting(tmp_path), Converter(transitions))
    lsb = (transitions[-1] - transitions[0]) / 14
    dnl = np.diff(transitions) / lsb - 1
    inl = (transitions - transitions[0] - lsb * np.arange(15)) / lsb
    assert figures["dnl_lsb"] == pytest.approx(np.max(np.abs(dnl)), abs=1e-6)
    assert figures["dnl_lsb"] > 0.3
    assert figures["inl_lsb"] == pytest.approx(np.max(np.abs(inl)), abs=1e-6)
    assert "dnl by code 1..14: " + " ".join(f"{value:+.3f}" for value in dnl) in notes


@pytest.mark.parametrize("seed", range(12))
def test_agrees_with_the_full_staircase(tmp_path, seed):
    generator = np.random.default_rng(seed)
    transitions = np.sort(post.VREFN + post.LSB * np.arange(1, 16) + generator.normal(0, 0.2 * post.LSB, 15))
    figures, _, _, _ = ramp_bench.ramp(setting(tmp_path), Converter(transitions))
    dnl, inl = staircase_linearity(transitions)
    assert figures["dnl_lsb"] == pytest.approx(np.max(np.abs(dnl)), abs=1e-9)
    assert figures["inl_lsb"] == pytest.approx(np.max(np.abs(inl)), abs=1e-9)


def test_shorter_settling_keeps_the_result(tmp_path, monkeypatch):
    monkeypatch.setattr(ramp_bench, "SETTLE", 1)
    transitions = ideal_transitions()
    transitions[4] += 0.3 * post.LSB
    transitions = on_midpoints(transitions)
    figures, notes, _, _ = ramp_bench.ramp(setting(tmp_path), Converter(transitions))
    assert "periods: coarse 69, fine 83; total 152" in notes
    dnl, inl = staircase_linearity(transitions)
    assert figures["dnl_lsb"] == pytest.approx(np.max(np.abs(dnl)), abs=1e-9)
    assert ramp_bench.window_indices((5, 5)) == list(range(19, 24))
    assert ramp_bench.window_indices((0, 1)) == list(range(0, 8))


def test_window_starts_three_fine_steps_below_its_interval():
    assert ramp_bench.window_indices((5, 5)) == list(range(17, 24))
    assert ramp_bench.window_indices((5, 6)) == list(range(17, 28))


def test_missing_code(tmp_path):
    transitions = ideal_transitions()
    transitions[6] = transitions[5]
    figures, notes, _, _ = ramp_bench.ramp(setting(tmp_path), Converter(transitions))
    assert "missing codes: 6" in notes
    assert figures["dnl_lsb"] == pytest.approx(1.0, abs=1e-6)


# window edges

def coarse_level_near(level):
    return ramp_bench.COARSE * int(round((level - ramp_bench.START) / (ramp_bench.COARSE * FINE)))


def test_transition_at_the_top_of_a_window(tmp_path):
    # T8 between the window's last inner level and the next coarse level, which only the coarse pass reads
    transitions = ideal_transitions()
    upper = coarse_level_near(transitions[7]) + ramp_bench.COARSE
    transitions[7] = ramp_bench.volts(upper - 0.5)
    figures, notes, codes, reads = ramp_bench.ramp(setting(tmp_path), Converter(transitions))
    assert upper not in reads and upper - 1 in reads
    assert codes[upper - 1] == 7 and codes[upper] == 8
    dnl, inl = staircase_linearity(transitions)
    assert figures["dnl_lsb"] == pytest.approx(np.max(np.abs(dnl)), abs=1e-9)


def test_transition_at_the_bottom_of_a_window(tmp_path):
    # T8 just under a coarse level that the coarse pass read as 7 by tipping, and the fine pass as 8
    transitions = ideal_transitions()
    level = coarse_level_near(transitions[7])
    transitions[7] = ramp_bench.volts(level - 0.5)
    converter = Converter(transitions, tips={("coarse", level): 7})
    figures, notes, codes, reads = ramp_bench.ramp(setting(tmp_path), converter)
    assert reads[level - 1] == 7 and reads[level] == 8
    assert f"re-read at {ramp_bench.volts(level):.6f} V: coarse 7, fine 8" in notes
    assert list(converter.decks) == ["coarse", "fine"]
    dnl, inl = staircase_linearity(transitions)
    assert figures["dnl_lsb"] == pytest.approx(np.max(np.abs(dnl)), abs=1e-9)
    assert figures["inl_lsb"] == pytest.approx(np.max(np.abs(inl)), abs=1e-9)


def test_lowest_level_reading_the_upper_code_runs_again_lower(tmp_path):
    # The coarse pass tipped at the coarse level under T8, so the window starts one interval too high
    # and its lowest level reads 8. The window widened one coarse step down finds T8.
    transitions = ideal_transitions()
    level = coarse_level_near(transitions[7])
    transitions[7] = ramp_bench.volts(level - ramp_bench.COARSE - ramp_bench.SETTLE - 0.5)
    converter = Converter(transitions, tips={("coarse", level - ramp_bench.COARSE): 7})
    figures, notes, codes, reads = ramp_bench.ramp(setting(tmp_path), converter)
    assert list(converter.decks) == ["coarse", "fine", "extension1"]
    assert any(note.startswith("extension1: lowest level read another code") for note in notes)
    low = level - ramp_bench.COARSE - ramp_bench.SETTLE - 1
    assert f"+ {(ramp_bench.CLOCK_DELAY + 5.5 * PERIOD) * 1e9:.4f}n 0.9200000 " \
           f"{(ramp_bench.CLOCK_DELAY + 5.5 * PERIOD + ramp_bench.EDGE) * 1e9:.4f}n" in converter.decks["extension1"]
    assert low in reads and reads[low] == 7 and reads[low + 1] == 8
    dnl, inl = staircase_linearity(transitions)
    assert figures["dnl_lsb"] == pytest.approx(np.max(np.abs(dnl)), abs=1e-9)


def test_widening_stops_at_the_bottom_of_the_ramp(tmp_path):
    # T1 half a fine step above 0.92 V with the coarse pass tipping at its second level
    transitions = ideal_transitions()
    transitions[0] = ramp_bench.volts(0.5)
    converter = Converter(transitions, tips={("coarse", ramp_bench.COARSE): 0})
    figures, notes, codes, reads = ramp_bench.ramp(setting(tmp_path), converter)
    assert list(converter.decks) == ["coarse", "fine", "extension1"]
    assert "0.9200-0.9364" in next(note for note in notes if note.startswith("extension1"))
    assert codes[0] == 0 and codes[1] == 1
    dnl, inl = staircase_linearity(transitions)
    assert figures["inl_lsb"] == pytest.approx(np.max(np.abs(inl)), abs=1e-9)


def test_differing_reread_is_printed_not_refused(tmp_path):
    # the fine pass tips at a re-read coarse level inside a window, and its own code counts
    transitions = ideal_transitions()
    level = coarse_level_near(transitions[3]) + ramp_bench.COARSE
    transitions[3] = ramp_bench.volts(level - 0.5)
    converter = Converter(transitions, tips={("fine", level - ramp_bench.COARSE): 4})
    figures, notes, codes, reads = ramp_bench.ramp(setting(tmp_path), converter)
    assert f"re-read at {ramp_bench.volts(level - ramp_bench.COARSE):.6f} V: coarse 3, fine 4" in notes
    assert codes[level - ramp_bench.COARSE] == 4
    # the read moves T4 down by three fine steps and no further
    assert 0.3 > figures["dnl_lsb"] > 0.1


def test_sparkle_widens_the_window(tmp_path):
    transitions = ideal_transitions()
    quiet = coarse_level_near(0.5 * (transitions[9] + transitions[10]))
    tips = {("coarse", quiet): 15, ("fine", quiet): 15}
    converter = Converter(transitions, tips=tips)
    figures, notes, codes, reads = ramp_bench.ramp(setting(tmp_path), converter)
    window = next(note for note in notes if note.startswith("windows"))
    assert f" {ramp_bench.volts(quiet - ramp_bench.COARSE - ramp_bench.SETTLE):.4f}-" in window
    assert len(window.split()) == 2 + 15
    assert codes[quiet] == 15

    # code density over the same staircase with the sparkle in it
    levels = ramp_bench.volts(np.arange(241))
    staircase = np.array([int(np.sum(transitions <= level)) for level in levels])
    staircase[quiet] = 15
    dnl, inl = post.linearity(post.transition_levels(levels, staircase))
    assert figures["dnl_lsb"] == pytest.approx(np.max(np.abs(dnl)), abs=1e-9)
    # one sample above T11 to T15 moves each by a fine step
    assert figures["dnl_lsb"] > 0.05


def test_sparkle_of_the_coarse_pass_alone(tmp_path):
    transitions = ideal_transitions()
    quiet = coarse_level_near(0.5 * (transitions[9] + transitions[10]))
    figures, notes, codes, _ = ramp_bench.ramp(setting(tmp_path), Converter(transitions, tips={("coarse", quiet): 0}))
    assert f"re-read at {ramp_bench.volts(quiet):.6f} V: coarse 0, fine 10" in notes
    dnl, inl = staircase_linearity(transitions)
    assert figures["dnl_lsb"] == pytest.approx(np.max(np.abs(dnl)), abs=1e-9)


# refusals

def test_transition_outside_the_ramp_refused(tmp_path):
    transitions = ideal_transitions()
    transitions[0] = 0.91
    with pytest.raises(MeasureError, match="code 1 lies outside the ramp"):
        ramp_bench.ramp(setting(tmp_path), Converter(transitions))
    transitions = ideal_transitions()
    transitions[14] = 1.4826
    with pytest.raises(MeasureError, match="code 15 lies outside the ramp"):
        ramp_bench.ramp(setting(tmp_path), Converter(transitions))


def test_top_of_the_ramp_reaches_1_4825(tmp_path):
    transitions = ideal_transitions()
    transitions[14] = ramp_bench.volts(239.5)
    figures, _, codes, _ = ramp_bench.ramp(setting(tmp_path), Converter(transitions))
    assert codes[-1] == 15 and codes[-2] == 14
    assert ramp_bench.volts(len(codes) - 1) == pytest.approx(1.4825)


@pytest.mark.parametrize("shift, refused", [(0.4e-6, False), (-0.4e-6, False), (2e-6, True), (-2e-6, True)])
def test_unequal_preamps_at_time_zero_stop(tmp_path, shift, refused):
    converter = Converter(ideal_transitions(), preamp_shift=shift)
    if refused:
        with pytest.raises(MeasureError, match=r"fine pass starts with xadc.xcomparator1.pre_p 2.000 uV away"):
            ramp_bench.ramp(setting(tmp_path), converter)
    else:
        ramp_bench.ramp(setting(tmp_path), converter)


@pytest.mark.parametrize("label", ["coarse", "fine"])
def test_fallback_refused(tmp_path, label):
    with pytest.raises(MeasureError, match=f"{label} pass: the operating point fell back"):
        ramp_bench.ramp(setting(tmp_path), Converter(ideal_transitions(), fallback=(label,)))


def test_en_low_refused(tmp_path):
    converter = Converter(ideal_transitions())

    def asleep(folder, text, cycles):
        vectors, fallback, cpu = converter(folder, text, cycles)
        vectors["en"] = np.where(vectors["time"] < 3e-9, 0.0, VDD)
        return vectors, fallback, cpu

    with pytest.raises(MeasureError, match="en is not high from the operating point"):
        ramp_bench.ramp(setting(tmp_path), asleep)


def test_missing_vector_refused(tmp_path):
    with pytest.raises(MeasureError, match="lacks xadc.xcomparator7.pre_n"):
        ramp_bench.ramp(setting(tmp_path), Converter(ideal_transitions(), drop=("xadc.xcomparator7.pre_n",)))


def test_short_or_misplaced_record_refused(tmp_path):
    converter = Converter(ideal_transitions())

    def short(folder, text, cycles):
        return converter(folder, text, cycles - 1)

    with pytest.raises(MeasureError, match="68 rising clk edges, 69 are needed"):
        ramp_bench.ramp(setting(tmp_path), short)

    # a staircase one period late samples each level where the one before was planned
    def late(folder, text, cycles):
        vectors, fallback, cpu = converter(folder, text, cycles)
        vectors["vsrc"] = np.interp(vectors["time"] - PERIOD, vectors["time"], vectors["vsrc"])
        return vectors, fallback, cpu

    with pytest.raises(MeasureError, match="conversion 1 samples 0.920000 V where 0.929375 V was planned"):
        ramp_bench.ramp(setting(tmp_path), late)


def test_record_file_round_trip_and_garbled(tmp_path):
    figures, _, codes, reads = ramp_bench.ramp(setting(tmp_path), Converter(ideal_transitions()))
    path = tmp_path / "record.csv"
    ramp_bench.write_record(path, codes, reads)
    assert list(ramp_bench.read_record(path)) == list(codes)
    _, dnl, _ = ramp_bench.linearity_of(ramp_bench.read_record(path))
    assert np.max(np.abs(dnl)) == pytest.approx(figures["dnl_lsb"])

    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:100]) + "\n")
    with pytest.raises(MeasureError, match="99 levels"):
        ramp_bench.read_record(path)
    lines[50] = lines[50].replace(",", ",x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        ramp_bench.read_record(path)
    with pytest.raises(MeasureError, match="cannot read"):
        ramp_bench.read_record(tmp_path / "none.csv")


def test_environment_refused(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    for name, value in {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(header),
                        "SIGNOFF_VDD": "1.62", "SIGNOFF_DVDD": "1.62", "SIGNOFF_SEED": "3"}.items():
        monkeypatch.setenv(name, value)
    assert ramp_bench.setting_from_environment().seed == "3"
    monkeypatch.setenv("SIGNOFF_DVDD", "1.6x")
    with pytest.raises(MeasureError, match="SIGNOFF_DVDD"):
        ramp_bench.setting_from_environment()
    monkeypatch.delenv("SIGNOFF_DVDD")
    with pytest.raises(MeasureError, match="SIGNOFF_DVDD not set"):
        ramp_bench.setting_from_environment()


def test_main_prints_figures_and_cpu(monkeypatch, tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    for name, value in {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(header),
                        "SIGNOFF_VDD": "1.8", "SIGNOFF_DVDD": "1.8", "SIGNOFF_SEED": "1"}.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(ramp_bench.offset_bench, "simulate", Converter(ideal_transitions()))
    assert ramp_bench.main([]) == 0
    out = capsys.readouterr().out
    assert re.search(r"^ngspice CPU seconds: coarse \d+, fine \d+; total \d+$", out, re.M)
    assert re.search(r"^dnl_lsb = [\d.e-]+$", out, re.M) and re.search(r"^inl_lsb = [\d.e-]+$", out, re.M)
    assert (tmp_path / "record.csv").exists()

    monkeypatch.setattr(ramp_bench.offset_bench, "simulate", Converter(ideal_transitions(), fallback=("fine",)))
    assert ramp_bench.main([]) == 1
    assert "fell back" in capsys.readouterr().err


# deck

def test_deck_text(tmp_path):
    text = ramp_bench.deck_text(setting(tmp_path), "fine", [23, 24, 25, 26, 27])
    lines = text.splitlines()
    assert lines.index(".option seed=2") < lines.index(".include /kit/header.spice") < lines.index(".param mc_mm_switch=1")
    assert ".tran 50p {stop}" in lines and "set xtrtol=7" in lines and "set num_threads=1" in lines
    assert ".param stop=53n" in lines
    assert "ven en 0 {dvdd}" in lines
    assert "$ROOT" not in ramp_bench.encoder_text()
    times, levels = staircase_pwl(text)
    # the first window's level replaces 0.92 V at the falling clk edge ahead of sampling edge 6
    assert times[1] == pytest.approx(ramp_bench.CLOCK_DELAY + 5.5 * PERIOD)
    assert levels[2] == pytest.approx(ramp_bench.volts(23))
    unseeded = ramp_bench.deck_text(ramp_bench.Setting("/tmp", "/h", "/n", 1.8, 1.8, ""), "coarse", [0, 4])
    assert ".option seed" not in unseeded and "mc_mm_switch" not in unseeded


def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors["time"])
    header = ["Title: ramp", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {points}", "Variables:"]
    header += [f"\t{number}\t{name if name == 'time' else f'v({name})'}\tvoltage" for number, name in enumerate(names)]
    data = np.column_stack([vectors[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.tobytes())


@pytest.mark.parametrize("fallback", [True, False])
def test_fallback_line_in_the_log_refused(tmp_path, monkeypatch, fallback):
    # a stand-in ngspice on PATH hands back the coarse record of a good converter, with or without the fallback line
    vectors, _, _ = Converter(ideal_transitions())(str(tmp_path / "made" / "coarse"),
                                                   ramp_bench.deck_text(setting(tmp_path), "coarse", list(range(0, 241, 4))),
                                                   ramp_bench.pass_periods(61))
    write_raw(tmp_path / "coarse.raw", vectors)
    binary = tmp_path / "bin"
    binary.mkdir()
    script = binary / "ngspice"
    line = "echo 'Warning: Transient op started'" if fallback else "echo 'Note: operating point found'"
    script.write_text(f"#!/bin/sh\ncp {tmp_path / 'coarse.raw'} wave.raw\n{line}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{binary}:{os.environ['PATH']}")
    with pytest.raises(MeasureError) as error:
        ramp_bench.ramp(setting(tmp_path / "run"))
    if fallback:
        assert "coarse pass: the operating point fell back" in str(error.value)
    else:
        # the coarse pass is read, and the fine deck, handed the same shorter record, is refused
        assert "run/fine: the transient stopped" in str(error.value)
