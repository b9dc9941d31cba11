"""The FET library cut to one subcircuit a size: synthetic libraries, and small decks on the kit both ways."""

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
+ swx_nrds = {89.1*nf/w+443.5}
+ swx_vth = {0.01*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w} nf = {nf}
+ delvto = {swx_vth}
.model nshort_model.0 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 1E-6
+ wmax = 3E-6 vth0 = 0.40
.model nshort_model.1 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 3E-6
+ wmax = 7E-6
+ rsh = {swx_nrds} vth0 = 0.41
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


def cards_of(text, name):
    return [line.split()[1] for line in text.splitlines() if line.startswith(f".model {name}_model.")]


def sized(sizes):
    return kit_models.sized_library(LIBRARY, sizes)


def test_each_size_gets_its_own_subcircuit_and_bin():
    text, names = sized({"sky130_fd_pr__nfet_01v8": {(0.15, 2.0, 1.0), (0.25, 2.0, 1.0)}})
    small = names[("sky130_fd_pr__nfet_01v8", (0.15, 2.0, 1.0))]
    large = names[("sky130_fd_pr__nfet_01v8", (0.25, 2.0, 1.0))]
    assert small == "sky130_fd_pr__nfet_01v8__l0p15_w2_nf1"
    assert cards_of(text, small) == [f"{small}_model.0"]
    assert cards_of(text, large) == [f"{large}_model.2"]
    assert f".subckt  {small}  d g s b  mult=1" in text and f".ends {small}" in text
    assert f"Msky130_fd_pr__nfet_01v8  d g s b {small}_model l = {{l}} w = {{w}} nf = {{nf}}" in text
    assert "+ wmax = 3E-6 vth0 = 0.40" in text
    assert ".param shared_value = 1" in text
    assert "pfet" not in text


def test_cards_sit_outside_the_subcircuits():
    text, names = sized({"sky130_fd_pr__nfet_01v8": {(0.15, 2.0, 1.0)}})
    lines = text.splitlines()
    card = lines.index(".model sky130_fd_pr__nfet_01v8__l0p15_w2_nf1_model.0 nmos")
    assert card < lines.index(".subckt  sky130_fd_pr__nfet_01v8__l0p15_w2_nf1  d g s b  mult=1")


def test_the_sheet_resistance_takes_the_size_as_numbers():
    text, _ = sized({"sky130_fd_pr__nfet_01v8": {(0.15, 6.0, 3.0)}})
    assert "+ rsh = {(89.1*3.0/6.0+443.5)} vth0 = 0.41" in text
    assert "{swx_nrds}" not in text


def test_a_card_on_a_parameter_the_size_does_not_fix_fails():
    broken = LIBRARY.replace("+ rsh = {swx_nrds} vth0 = 0.41", "+ rsh = {swx_vth} vth0 = 0.41")
    with pytest.raises(MeasureError, match="uses swx_vth"):
        kit_models.sized_library(broken, {"sky130_fd_pr__nfet_01v8": {(0.15, 6.0, 1.0)}})


def test_a_size_on_a_bin_edge_keeps_both_neighbours():
    text, names = sized({"sky130_fd_pr__nfet_01v8": {(0.15, 3.0, 1.0)}})
    name = names[("sky130_fd_pr__nfet_01v8", (0.15, 3.0, 1.0))]
    assert cards_of(text, name) == [f"{name}_model.0", f"{name}_model.1"]


def test_fingers_keep_the_bin_of_the_whole_and_of_one_finger():
    text, names = sized({"sky130_fd_pr__nfet_01v8": {(0.15, 4.0, 2.0)}})
    name = names[("sky130_fd_pr__nfet_01v8", (0.15, 4.0, 2.0))]
    assert cards_of(text, name) == [f"{name}_model.0", f"{name}_model.1"]


def test_a_size_outside_every_bin_fails():
    with pytest.raises(MeasureError, match="no model bin covers sky130_fd_pr__nfet_01v8 l=0.15 w=9"):
        sized({"sky130_fd_pr__nfet_01v8": {(0.15, 9.0, 1.0)}})


def test_a_card_without_its_limits_fails():
    broken = LIBRARY.replace("+ wmax = 3E-6 vth0 = 0.40", "+ vth0 = 0.40")
    with pytest.raises(MeasureError, match="lacks wmax"):
        kit_models.sized_library(broken, {"sky130_fd_pr__nfet_01v8": {(0.15, 2.0, 1.0)}})


def test_an_undefined_device_fails():
    with pytest.raises(MeasureError, match="sky130_fd_pr__nfet_01v8_lvt not defined"):
        sized({"sky130_fd_pr__nfet_01v8_lvt": {(0.5, 6.0, 1.0)}})


def test_instances_call_the_subcircuit_of_their_size():
    _, names = sized({"sky130_fd_pr__nfet_01v8": {(0.15, 2.0, 1.0), (0.15, 6.0, 3.0)},
                      "sky130_fd_pr__pfet_01v8": {(0.15, 2.0, 1.0)}})
    netlist = ("* cell\nX0 a b c d sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58\n"
               "x1 a b c d sky130_fd_pr__nfet_01v8 l=0.15\n+ w=6 nf=3\n"
               "x2 a b c d sky130_fd_pr__pfet_01v8 w=2 l=0.15\nxcap a b sky130_fd_pr__cap_mim_m3_1 w=3 l=3\n"
               "c1 a 0 1f\n")
    lines = kit_models.rename_devices(netlist, names).splitlines()
    assert lines == ["* cell", "X0 a b c d sky130_fd_pr__nfet_01v8__l0p15_w2_nf1 w=2 l=0.15 ad=0.58",
                     "x1 a b c d sky130_fd_pr__nfet_01v8__l0p15_w6_nf3 l=0.15  w=6 nf=3",
                     "x2 a b c d sky130_fd_pr__pfet_01v8__l0p15_w2_nf1 w=2 l=0.15",
                     "xcap a b sky130_fd_pr__cap_mim_m3_1 w=3 l=3", "c1 a 0 1f"]
    with pytest.raises(MeasureError, match="x3 .* has no sized subcircuit"):
        kit_models.rename_devices("x3 a b c d sky130_fd_pr__nfet_01v8 w=5 l=0.15\n", names)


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
    written, names = kit_models.write_header(str(header), sizes, str(folder))
    lines = open(written).read().splitlines()
    assert lines[1] == f".include {folder / 'models_fet.spice'}"
    assert lines[2] == ".temp 27"
    name = names[("sky130_fd_pr__nfet_01v8", (0.15, 2.0, 1.0))]
    assert cards_of((folder / "models_fet.spice").read_text(), name) == [f"{name}_model.0"]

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

DECK = """Kit library cut to one subcircuit a size, {label}
.option seed=4321
.include {header}
.param mc_mm_switch={mismatch}
.param mismatch_factor={factor}
vdd vdd 0 1.8
vin in 0 pulse(0 1.8 0.1n 50p 50p 0.4n 1n)
x1 out1 in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
x2 out1 in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
x3 out2 out1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2
x4 out2 out1 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5
c2 out2 0 5f
x5 out3 in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
x6 out3 in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
x7 out4 out3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2
x8 out4 out3 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5
c4 out4 0 5f
.control
set num_threads=1
set filetype=binary
tran 5p 2n
write wave.raw
.endc
.end
"""

# many diode-connected devices of one size, each on its own current
SPREAD_DECK = """Kit library cut to one subcircuit a size, spread of {label}
.option seed=4321
.include {header}
.param mc_mm_switch=1
.param mismatch_factor={factor}
{devices}
.control
set num_threads=1
set filetype=binary
op
write wave.raw
.endc
.end
"""
SPREAD_DEVICES = 200


def kit_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* typical\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n"
                      ".param process_mc_factor=1\n.param mismatch_factor=1\n"
                      + "".join(f".include {KIT}/{name}\n" for name in KIT_FILES) + ".temp 27\n")
    return header


def run_text(folder, deck):
    folder.mkdir()
    (folder / "deck.sp").write_text(deck)
    # the start-up lines of signoff's runs, which the offset benches inherit
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    environment = {name: value for name, value in os.environ.items() if name != "SPICE_USERINIT_DIR"}
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=environment)
    assert "Compatibility modes selected: hs a" in result.stdout
    assert result.returncode == 0, result.stdout[-2000:]
    return read_raw(folder / "wave.raw")


def both_ways(tmp_path, deck, label):
    """The deck on the kit's library, and on the sized library with its instances renamed."""
    header = kit_header(tmp_path)
    full = run_text(tmp_path / f"{label}_full", deck.replace("{header}", str(header)))
    sized_header, names = kit_models.write_header(str(header), kit_models.device_sizes([deck]), str(tmp_path))
    renamed = kit_models.rename_devices(deck.replace("{header}", sized_header), names)
    sized = run_text(tmp_path / f"{label}_sized", renamed)
    return full, sized


def on_grid(vectors, name):
    return np.interp(np.linspace(0, 2e-9, 801), vectors["time"], vectors[name])


def test_kit_deck_is_unchanged_without_mismatch(tmp_path):
    deck = DECK.replace("{label}", "nominal").replace("{mismatch}", "0").replace("{factor}", "1")
    full, sized = both_ways(tmp_path, deck, "nominal")
    assert len(kit_models.logical_lines(open(tmp_path / "models_fet.spice").read())) < 5000
    assert set(full) == set(sized)
    # the instances are loaded in another order, which moves the last digits only
    for name in ("out1", "out2", "out3", "out4"):
        assert np.max(np.abs(on_grid(full, name) - on_grid(sized, name))) < 1e-6, name
    assert np.ptp(full["out2"]) > 1.5
    assert np.max(np.abs(on_grid(sized, "out1") - on_grid(sized, "out3"))) < 1e-6


def test_kit_deck_draws_its_own_mismatch_for_every_instance(tmp_path):
    deck = DECK.replace("{label}", "mismatch").replace("{mismatch}", "1").replace("{factor}", "1")
    full, sized = both_ways(tmp_path, deck, "mismatch")
    for vectors in (full, sized):
        moved = np.max(np.abs(on_grid(vectors, "out1") - on_grid(vectors, "out3")))
        assert moved > 1e-3


def spread_deck(label, factor):
    devices = []
    for index in range(SPREAD_DEVICES):
        devices += [f"i{index} 0 g{index} 20u", f"x{index} g{index} g{index} 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15"]
    return (SPREAD_DECK.replace("{label}", label).replace("{factor}", str(factor))
            .replace("{devices}", "\n".join(devices)))


def gate_voltages(vectors):
    return np.array([vectors[f"g{index}"][0] for index in range(SPREAD_DEVICES)])


def test_sized_library_draws_mismatch_as_wide_as_the_kit(tmp_path):
    full, sized = both_ways(tmp_path, spread_deck("one", 1), "one")
    ratio = np.std(gate_voltages(sized)) / np.std(gate_voltages(full))
    # 200 devices put the ratio of two independent spreads within about 10%
    assert 0.8 < ratio < 1.25
    assert np.std(gate_voltages(full)) > 5e-3
    assert len(set(gate_voltages(sized))) == SPREAD_DEVICES


def test_sized_library_scales_mismatch_with_the_factor(tmp_path):
    header = kit_header(tmp_path)
    deck = spread_deck("scaled", 1)
    sized_header, names = kit_models.write_header(str(header), kit_models.device_sizes([deck]), str(tmp_path))
    runs = {}
    for factor in (1, 2):
        text = kit_models.rename_devices(spread_deck("scaled", factor).replace("{header}", sized_header), names)
        runs[factor] = gate_voltages(run_text(tmp_path / f"factor{factor}", text))
    # one seed gives the same unit draws at each factor, so every device moves twice as far
    shift_one = runs[1] - np.median(runs[1])
    shift_two = runs[2] - np.median(runs[2])
    slope = np.polyfit(shift_one, shift_two, 1)[0]
    assert 1.8 < slope < 2.2
