"""The FET library cut to a deck's bins: synthetic libraries, and one small deck on the kit both ways."""

import os
import subprocess

import numpy as np
import pytest

from glevo import MeasureError, kit_models
from glevo.offset_bench import read_raw

LIBRARY = """* synthetic FET library
.param shared_value = 1
.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w} nf = {nf}
.model nshort_model.0 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 1E-6
+ wmax = 3E-6 vth0 = 0.40
.model nshort_model.1 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 3E-6
+ wmax = 7E-6 vth0 = 0.41
.model nshort_model.2 nmos
+ level = 54 lmin = 1.8E-7 lmax = 5E-7 wmin = 1E-6
+ wmax = 7E-6 vth0 = 0.42
.ends sky130_fd_pr__nfet_01v8
.subckt  sky130_fd_pr__pfet_01v8  d g s b  mult=1
Msky130_fd_pr__pfet_01v8  d g s b pshort_model l = {l} w = {w}
.model pshort_model.0 pmos
+ level = 54 lmin = 1.5E-7 lmax = 1E-5 wmin = 1E-6
+ wmax = 1E-4 vth0 = -0.4
.ends sky130_fd_pr__pfet_01v8
"""


def kept_cards(text):
    return [line.split()[1] for line in text.splitlines() if line.startswith(".model")]


def test_only_the_covering_bin_is_kept():
    text = kit_models.prune_library(LIBRARY, {"sky130_fd_pr__nfet_01v8": {(0.15, 2.0, 1.0)}})
    assert kept_cards(text) == ["nshort_model.0"]
    assert "+ wmax = 3E-6 vth0 = 0.40" in text
    assert ".param shared_value = 1" in text
    assert "Msky130_fd_pr__nfet_01v8" in text


def test_unused_devices_are_left_out_whole():
    text = kit_models.prune_library(LIBRARY, {"sky130_fd_pr__nfet_01v8": {(0.25, 2.0, 1.0)}})
    assert kept_cards(text) == ["nshort_model.2"]
    assert "pfet" not in text


def test_a_size_on_a_bin_edge_keeps_both_neighbours():
    text = kit_models.prune_library(LIBRARY, {"sky130_fd_pr__nfet_01v8": {(0.15, 3.0, 1.0)}})
    assert kept_cards(text) == ["nshort_model.0", "nshort_model.1"]


def test_fingers_keep_the_bin_of_the_whole_and_of_one_finger():
    text = kit_models.prune_library(LIBRARY, {"sky130_fd_pr__nfet_01v8": {(0.15, 4.0, 2.0)}})
    assert kept_cards(text) == ["nshort_model.0", "nshort_model.1"]


def test_a_size_outside_every_bin_fails():
    with pytest.raises(MeasureError, match="no model bin covers sky130_fd_pr__nfet_01v8 l=0.15 w=9"):
        kit_models.prune_library(LIBRARY, {"sky130_fd_pr__nfet_01v8": {(0.15, 9.0, 1.0)}})


def test_a_card_without_its_limits_fails():
    broken = LIBRARY.replace("+ wmax = 3E-6 vth0 = 0.40", "+ vth0 = 0.40")
    with pytest.raises(MeasureError, match="lacks wmax"):
        kit_models.prune_library(broken, {"sky130_fd_pr__nfet_01v8": {(0.15, 2.0, 1.0)}})


def test_device_sizes_read_instances_and_continuations():
    netlist = """* cell
X0 a b c d sky130_fd_pr__nfet_01v8 ad=0.7 pd=5 as=1.4 ps=10 w=5 l=1
xpair a b c d sky130_fd_pr__nfet_01v8_lvt w=6
+ l=0.5 nf=4
xcap a b sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xsub a b c glevo_comparator
"""
    sizes = kit_models.device_sizes([netlist, "xp a b c d sky130_fd_pr__pfet_01v8 W=12 L=0.18\n"])
    assert sizes == {"sky130_fd_pr__nfet_01v8": {(1.0, 5.0, 1.0)},
                     "sky130_fd_pr__nfet_01v8_lvt": {(0.5, 6.0, 4.0)},
                     "sky130_fd_pr__pfet_01v8": {(0.18, 12.0, 1.0)}}


def test_device_sizes_refuse_missing_and_garbled_sizes():
    with pytest.raises(MeasureError, match="no plain l and w"):
        kit_models.device_sizes(["x1 a b c d sky130_fd_pr__nfet_01v8 w=1\n"])
    with pytest.raises(MeasureError, match="not a plain number"):
        kit_models.device_sizes(["x1 a b c d sky130_fd_pr__nfet_01v8 w={width} l=0.15\n"])


def test_header_needs_the_library_once(tmp_path):
    library = tmp_path / "models_fet.spice"
    library.write_text(LIBRARY)
    sizes = {"sky130_fd_pr__nfet_01v8": {(0.15, 2.0, 1.0)}}
    header = tmp_path / "header.spice"
    header.write_text(f"* corner\n.include {library}\n.temp 27\n")
    folder = tmp_path / "run"
    folder.mkdir()
    written = kit_models.write_header(str(header), sizes, str(folder))
    lines = open(written).read().splitlines()
    assert lines[1] == f".include {folder / 'models_fet.spice'}"
    assert lines[2] == ".temp 27"
    assert kept_cards((folder / "models_fet.spice").read_text()) == ["nshort_model.0"]

    header.write_text("* corner\n.temp 27\n")
    with pytest.raises(MeasureError, match="0 times"):
        kit_models.write_header(str(header), sizes, str(folder))
    header.write_text(f"* corner\n.include {tmp_path / 'absent' / 'models_fet.spice'}\n")
    with pytest.raises(MeasureError, match="cannot read"):
        kit_models.write_header(str(header), sizes, str(folder))
    header.write_text(f"* corner\n.include {library}\n")
    with pytest.raises(MeasureError, match="sky130_fd_pr__nfet_01v8_lvt not defined"):
        kit_models.write_header(str(header), {"sky130_fd_pr__nfet_01v8_lvt": {(0.5, 6.0, 1.0)}}, str(folder))


# the kit itself

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")
KIT_FILES = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
             "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
             "continuous/models_resistors.spice", "continuous/models_capacitors.spice", "corners/tt.spice",
             "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
             "rescap/res_typical__cap_typical__lin.spice"]

DECK = """Kit library cut to its bins, {label}
.option seed=4321
.include {header}
.param mc_mm_switch={mismatch}
.param mismatch_factor=1
vdd vdd 0 1.8
vin in 0 pulse(0 1.8 0.1n 50p 50p 0.4n 1n)
x1 out1 in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
x2 out1 in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
x3 out2 out1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2
x4 out2 out1 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5
c2 out2 0 5f
.control
set num_threads=1
set filetype=binary
tran 5p 2n
write wave.raw
.endc
.end
"""


def run_deck(folder, header, mismatch):
    folder.mkdir()
    deck = DECK.format(label=folder.name, header=header, mismatch=mismatch)
    (folder / "deck.sp").write_text(deck)
    # the start-up lines of signoff's runs, which the offset benches inherit
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    environment = {name: value for name, value in os.environ.items() if name != "SPICE_USERINIT_DIR"}
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=environment)
    assert "Compatibility modes selected: hs a" in result.stdout
    assert result.returncode == 0, result.stdout[-2000:]
    return read_raw(folder / "wave.raw"), deck


def test_kit_deck_is_unchanged_without_mismatch(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* typical\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n"
                      ".param process_mc_factor=1\n.param mismatch_factor=1\n"
                      + "".join(f".include {KIT}/{name}\n" for name in KIT_FILES) + ".temp 27\n")
    full, deck = run_deck(tmp_path / "full", header, 0)
    sizes = kit_models.device_sizes([deck])
    pruned_header = kit_models.write_header(str(header), sizes, str(tmp_path))
    pruned, _ = run_deck(tmp_path / "pruned", pruned_header, 0)
    assert len(kit_models.logical_lines(open(tmp_path / "models_fet.spice").read())) < 20000
    assert set(full) == set(pruned)
    for name in full:
        assert np.array_equal(full[name], pruned[name]), name
    assert np.ptp(full["out2"]) > 1.5


def test_kit_deck_draws_the_same_mismatch(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* typical\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n"
                      ".param process_mc_factor=1\n.param mismatch_factor=1\n"
                      + "".join(f".include {KIT}/{name}\n" for name in KIT_FILES) + ".temp 27\n")
    nominal, deck = run_deck(tmp_path / "nominal", header, 0)
    full, _ = run_deck(tmp_path / "full", header, 1)
    pruned_header = kit_models.write_header(str(header), kit_models.device_sizes([deck]), str(tmp_path))
    pruned, _ = run_deck(tmp_path / "pruned", pruned_header, 1)
    for name in full:
        assert np.array_equal(full[name], pruned[name]), name
    times = np.linspace(0, 2e-9, 401)
    moved = np.max(np.abs(np.interp(times, full["time"], full["out1"])
                          - np.interp(times, nominal["time"], nominal["out1"])))
    assert moved > 1e-3
