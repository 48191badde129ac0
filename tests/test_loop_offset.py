"""Loop offset estimate against hand values and the bench's mismatch samples"""

import math
import statistics
from concurrent.futures import ThreadPoolExecutor

import pytest

from vanquad import loop_offset, loop_search
from vanquad.loop_offset import OffsetError

MISMATCH = {
    "sg13_lv_nmos": {"delvto_mm": 0.0039, "factuo_mm": 0.005, "dw_mm": 4e-9, "dl_mm": 2e-9},
    "sg13_lv_pmos": {"delvto_mm": 0.0022, "factuo_mm": 0.0033, "dw_mm": 4e-9, "dl_mm": 2e-9},
}

# Sizes of the synthetic loop: each side four instances of w by l in um
SIZES = {"sense": ("sg13_lv_nmos", 1.5, 1.0), "load": ("sg13_lv_pmos", 2.0, 1.0),
         "steer": ("sg13_lv_pmos", 8.0, 1.0), "sink": ("sg13_lv_nmos", 4.0, 1.0)}
INSTANCES = {"SP": "sense", "SN": "sense", "LD": "load", "ST": "steer", "SK": "sink"}

# Bias of one instance of each child: ids in A and gm in S
BIAS = {"sense": (0.375e-6, 9.375e-6), "load": (0.75e-6, 11.25e-6), "steer": (5e-6, 100e-6),
        "sink": (15e-6, 150e-6)}


def netlist(skip=()):
    lines = [".subckt bleeder_loop OUTP OUTN VREF IB BIAS VDD VSS"]
    lines += [f"X{name} a b c d e f bleeder_loop_{child}" for name, child in INSTANCES.items()]
    lines.append(".ends bleeder_loop")
    for child, (model, width, length) in SIZES.items():
        lines.append(f".subckt bleeder_loop_{child} D1 D2 G1 G2 S B")
        lines.append(f"XD0 B B B B {model} w={width}u l={length}u ng=1")
        for side in "AB":
            for index in range(1, 5):
                if (child, side) not in skip:
                    lines.append(f"X{side}_{index} D1 G1 S B {model} w={width}u l={length}u ng=1")
        lines.append(f".ends bleeder_loop_{child}")
    return "\n".join(lines) + "\n"


def listing(scale=None, garble=False):
    """An ngspice 'show' listing of every loop device, three to a block; scale multiplies one device's gm."""
    names = [(instance, f"{side}_{index}") for instance in INSTANCES for side in "AB" for index in range(1, 5)]
    blocks = []
    for start in range(0, len(names), 3):
        chunk = names[start:start + 3]
        devices = [f"n.xloop.x{instance.lower()}.x{device.lower()}.nsg1" for instance, device in chunk]
        ids, gm = [], []
        for instance, device in chunk:
            current, transconductance = BIAS[INSTANCES[instance]]
            if scale and (instance, device) == scale[0]:
                transconductance *= scale[1]
            ids.append(f"{current:.6g}")
            gm.append(f"{transconductance:.6g}")
        if garble and start == 0:
            gm[0] = "nan?"
        blocks.append("\n".join([
            " PSP103VA: A simulator independent device loaded with OSDI",
            "     device " + " ".join(devices),
            "      model " + " ".join("m" for _ in devices),
            "        ids " + " ".join(ids),
            "         gm " + " ".join(gm),
            "        vds " + " ".join("0.2" for _ in devices),
            "        vgs " + " ".join("0.4" for _ in devices),
        ]))
    return "\n\n".join(blocks) + "\n"


# Hand values

def test_sense_threshold_term_matches_hand_value():
    total, parts = loop_offset.estimate(netlist(), listing(), MISMATCH)
    instance = 3.9e-3 / math.sqrt(1.5 * 1.0)
    side = instance / 2
    print(f"sense side {side * 1e3:.3f} mV, estimate {parts['sense_vth'] * 1e3:.3f} mV, total {total * 1e3:.3f} mV")
    assert parts["sense_vth"] == pytest.approx(side, rel=1e-6)


def test_load_term_matches_hand_value():
    _, parts = loop_offset.estimate(netlist(), listing(), MISMATCH)
    gm_over_id = 11.25 / 0.75
    vth = 2.2e-3 / math.sqrt(2.0) / 2
    beta = math.sqrt((0.0033 / math.sqrt(2.0)) ** 2 + (4e-3 / 2.0) ** 2 + (2e-3 / 1.0) ** 2) / 2
    side = math.hypot(gm_over_id * vth, beta)
    hand = math.sqrt(2) * side / (9.375 / 0.375)
    print(f"load: hand {hand * 1e3:.4f} mV, estimate {parts['load'] * 1e3:.4f} mV")
    assert parts["load"] == pytest.approx(hand, rel=1e-6)


def test_second_stage_falls_with_the_first_stage_gain():
    _, low = loop_offset.estimate(netlist(), listing(), MISMATCH, gain_x=10.0)
    _, high = loop_offset.estimate(netlist(), listing(), MISMATCH, gain_x=100.0)
    print(f"second stage at a gain of 10: {low['second_stage'] * 1e3:.4f} mV, at 100: {high['second_stage'] * 1e3:.4f} mV")
    assert low["second_stage"] == pytest.approx(10 * high["second_stage"], rel=1e-9)


@pytest.mark.parametrize("device", [("SP", "A_1"), ("SN", "B_4")])
def test_side_gm_is_summed_over_its_instances(device):
    _, plain = loop_offset.estimate(netlist(), listing(), MISMATCH)
    _, changed = loop_offset.estimate(netlist(), listing(scale=(device, 2.0)), MISMATCH)
    print(f"{device}: sense beta term {plain['sense_beta'] * 1e6:.3f} uV, with one gm doubled "
          f"{changed['sense_beta'] * 1e6:.3f} uV")
    assert changed["sense_beta"] < plain["sense_beta"]
    assert changed["sense_vth"] == pytest.approx(plain["sense_vth"])


# Refused inputs

def test_missing_side_fails():
    with pytest.raises(OffsetError, match="XSP has no side B"):
        loop_offset.estimate(netlist(skip={("sense", "B")}), listing(), MISMATCH)


def test_missing_bias_fails():
    text = "\n".join(line for line in listing().splitlines() if "xld" not in line)
    with pytest.raises(OffsetError):
        loop_offset.estimate(netlist(), text, MISMATCH)


def test_garbled_listing_fails():
    with pytest.raises(OffsetError, match="cannot be read"):
        loop_offset.estimate(netlist(), listing(garble=True), MISMATCH)


def test_missing_loop_fails():
    with pytest.raises(OffsetError, match="no bleeder_loop"):
        loop_offset.estimate("* nothing here\n", listing(), MISMATCH)


def test_missing_mismatch_parameter_fails(tmp_path):
    path = tmp_path / "mismatch.lib"
    path.write_text(".param sg13g2_lv_nmos_delvto_mm = 0.0039\n")
    with pytest.raises(OffsetError, match="no .param"):
        loop_offset.mismatch_parameters(path)
    with pytest.raises(OffsetError, match="missing"):
        loop_offset.mismatch_parameters(tmp_path / "absent.lib")


def test_kit_parameters_read():
    found = loop_offset.mismatch_parameters()
    print(f"kit mismatch parameters: {found}")
    assert found == MISMATCH


def test_script_refuses_a_folder_without_a_listing(tmp_path, capsys):
    (tmp_path / "run.sp").write_text(netlist())
    assert loop_offset.main([str(tmp_path)]) == 1
    assert "loop_devices.txt is missing" in capsys.readouterr().err


# Estimate against the bench's six samples, seeds 1 to 6 as signoff draws them

def test_estimate_within_30_percent_of_six_samples(tmp_path):
    trial = loop_search.landed()
    keys = [("tt", 0)] + [("tt", sample) for sample in range(1, 7)]

    def one(key):
        corner, sample = key
        folder = tmp_path / f"{corner}_{sample}"
        return key, loop_search.run(folder, loop_search.deck(trial, corner, sample))

    with ThreadPoolExecutor(2) as pool:
        results = dict(pool.map(one, keys))
    errors = [results[key]["if_cm_error_mv"] for key in keys[1:]]
    spread = statistics.stdev(errors)
    folder = tmp_path / "tt_0"
    hand, parts = loop_offset.estimate((folder / "run.sp").read_text(), (folder / "loop_devices.txt").read_text(),
                                       loop_offset.mismatch_parameters())
    print(f"samples {', '.join(f'{value:.2f}' for value in errors)} mV, sigma {spread:.3f} mV; hand "
          f"{hand * 1e3:.3f} mV ({', '.join(f'{name} {value * 1e3:.3f}' for name, value in parts.items())})")
    assert abs(hand * 1e3 / spread - 1) <= 0.30
