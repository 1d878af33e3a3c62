"""Gate truth-table figures"""
import itertools

import numpy as np
import pytest

from conftest import DAMAGES, KIT, ROOT, damage_waves, run_ngspice, write_waves as shared_write_waves
from lyncor.analysis import gates
from lyncor.netlist import write

VDD = 3.3
HOLD = 20e-9
VECTORS = 16
EDGE = 0.3e-9
MODELS = KIT / "libs.tech" / "ngspice" / "models"

# Output for input index A + 2B + 4C + 8D, from each gate's definition
HAND = {
    "gate_inv": "10",
    "gate_nand2": "1110",
    "gate_nor2": "1000",
    "gate_xor2": "0110",
    "gate_maj3": "00010111",
    "gate_nor4": "1000000000000000",
    "gate_outbuf": "01",
}


def test_functions_match_the_hand_tables():
    assert set(gates.GATES) == set(HAND)
    for name, (_, count, function) in gates.GATES.items():
        for index in range(2 ** count):
            bits = [bool(index >> k & 1) for k in range(count)]
            assert bool(function(*bits)) == (HAND[name][index] == "1"), (name, bits)


def synthetic(vectors=VECTORS, hold=HOLD, delay=0.5e-9, step=0.05e-9):
    """Inputs counting up with ideal edges, outputs from the hand tables after a delay."""
    time = np.arange(0, vectors * hold + step / 2, step)
    vector = np.clip(np.floor((time - EDGE) / hold), 0, None).astype(int)
    waves = {"time": time}
    for bit, name in enumerate(gates.INPUTS):
        waves[name] = VDD * (vector >> bit & 1)
    late = np.clip(np.floor((time - delay - EDGE) / hold), 0, None).astype(int)
    for name, (output, count, _) in gates.GATES.items():
        waves[output] = VDD * np.array([int(HAND[name][index % 2 ** count]) for index in late], dtype=float)
    return waves


def vector_window(waves, vector):
    time = waves["time"]
    return (time >= vector * HOLD + 2e-9) & (time <= (vector + 1) * HOLD)


def test_clean_run():
    result = gates.figures(synthetic(), VDD, VECTORS, HOLD)
    assert result == {"vectors": 16, "errors": 0}


@pytest.mark.parametrize("fraction, errors", [(0.89, 1), (0.91, 0)])
def test_high_output_near_the_rail(fraction, errors):
    # NAND2 is high in vector 5 (A and C high)
    waves = synthetic()
    waves["v(y_nand2)"][vector_window(waves, 5)] = fraction * VDD
    assert gates.figures(waves, VDD, VECTORS, HOLD)["errors"] == errors


@pytest.mark.parametrize("fraction, errors", [(0.11, 1), (0.09, 0)])
def test_low_output_near_the_rail(fraction, errors):
    # NOR4 is low in vector 9
    waves = synthetic()
    waves["v(y_nor4)"][vector_window(waves, 9)] = fraction * VDD
    assert gates.figures(waves, VDD, VECTORS, HOLD)["errors"] == errors


def test_inverted_gate_fails_every_vector():
    waves = synthetic()
    waves["v(y_outbuf)"] = VDD - waves["v(y_outbuf)"]
    assert gates.figures(waves, VDD, VECTORS, HOLD)["errors"] == 16


@pytest.mark.parametrize("outputs", [("v(y_xor2)", "v(y_maj3)"), ("v(y_maj3)", "v(y_xor2)")])
def test_errors_add_over_gates(outputs):
    waves = synthetic()
    waves[outputs[0]][vector_window(waves, 3)] = VDD - waves[outputs[0]][vector_window(waves, 3)]
    for vector in (6, 7, 12):
        waves[outputs[1]][vector_window(waves, vector)] = 0.5 * VDD
    assert gates.figures(waves, VDD, VECTORS, HOLD)["errors"] == 4


def test_late_output_is_an_error():
    # XOR2 settles 19.95 ns after its inputs, after the sample
    waves = synthetic()
    late = synthetic(delay=19.95e-9)
    waves["v(y_xor2)"] = late["v(y_xor2)"]
    # XOR2 of A and B changes in the odd vectors
    assert gates.figures(waves, VDD, VECTORS, HOLD)["errors"] == 8


def test_missing_input_vectors_fail():
    # D stuck low: NOR4 sees 8 of its 16 vectors
    waves = synthetic()
    waves["v(d)"][:] = 0.0
    with pytest.raises(gates.GatesError, match="gate_nor4"):
        gates.figures(waves, VDD, VECTORS, HOLD)


def test_input_between_the_rails_fails():
    waves = synthetic()
    waves["v(b)"][vector_window(waves, 2)] = 0.5 * VDD
    with pytest.raises(gates.GatesError, match="between the rails"):
        gates.figures(waves, VDD, VECTORS, HOLD)


@pytest.mark.parametrize("vectors", [15, 17])
def test_run_of_the_wrong_length_fails(vectors):
    with pytest.raises(gates.GatesError, match="the run"):
        gates.figures(synthetic(), VDD, vectors, HOLD)


def test_run_cut_short_fails():
    waves = synthetic()
    kept = waves["time"] < 15.5 * HOLD
    with pytest.raises(gates.GatesError, match="the run"):
        gates.figures({name: values[kept] for name, values in waves.items()}, VDD, VECTORS, HOLD)


# Files

def write_waves(path, waves, header=None):
    return shared_write_waves(path, waves, gates.COLUMNS, header)


def test_file_round_trip(tmp_path):
    path = write_waves(tmp_path / "gates.txt", synthetic())
    assert gates.figures(gates.load(path), VDD, VECTORS, HOLD)["errors"] == 0


@pytest.mark.parametrize("damage", DAMAGES)
def test_garbled_file_fails(tmp_path, damage):
    path = write_waves(tmp_path / "gates.txt", synthetic())
    damage_waves(path, damage, "v(y_maj3)", "v(y_maj5)", 3)
    with pytest.raises(gates.GatesError):
        gates.load(path)


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    path = write_waves(tmp_path / "gates.txt", synthetic())
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert gates.main([str(path), "--vectors", "16", "--hold-ns", "20"]) == 0
    assert capsys.readouterr().out == "vectors = 16\nerrors = 0\n"


def test_main_fails_without_vdd(tmp_path, monkeypatch, capsys):
    path = write_waves(tmp_path / "gates.txt", synthetic())
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert gates.main([str(path), "--vectors", "16", "--hold-ns", "20"]) == 1
    assert "=" not in capsys.readouterr().out


@pytest.mark.parametrize("damage", ["missing", "short"])
def test_main_fails_on_a_bad_file(tmp_path, monkeypatch, capsys, damage):
    path = tmp_path / "gates.txt"
    if damage == "short":
        waves = synthetic()
        kept = waves["time"] < 12 * HOLD
        write_waves(path, {name: values[kept] for name, values in waves.items()})
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert gates.main([str(path), "--vectors", "16", "--hold-ns", "20"]) == 1
    assert "=" not in capsys.readouterr().out


# Against simulation

def bench(text=None):
    """The gates bench at tt with the schematic netlists in front."""
    title, body = (text or (ROOT / "benches" / "gates.sp").read_text()).split("\n", 1)
    sizes = write.load_sizes("gates")
    netlists = "\n".join(write.render(name, sizes) for name in gates.GATES)
    header = f".lib {MODELS}/cornerMOShv.lib mos_tt\n.temp 27\n.param vdd=3.3"
    return f"{title}\n{header}\n{netlists}\n{body}"


def run_bench(deck, folder):
    output = run_ngspice(deck, folder)
    assert (folder / "gates.txt").is_file(), output[-2000:]
    return gates.figures(gates.load(folder / "gates.txt"), VDD, VECTORS, HOLD)


def test_schematic_gates_pass(tmp_path):
    print("running the gates bench at tt")
    result = run_bench(bench(), tmp_path / "gates")
    print(result)
    assert result == {"vectors": 16, "errors": 0}


def test_nand_in_place_of_nor_is_caught(tmp_path):
    # NAND2 and NOR2 differ where exactly one of A and B is high, in 8 of the 16 vectors
    text = (ROOT / "benches" / "gates.sp").read_text()
    swapped = text.replace("XNOR2 a b y_nor2 vddd 0 gate_nor2", "XNOR2 a b y_nor2 vddd 0 gate_nand2")
    assert swapped != text
    print("running the gates bench with a NAND2 as the NOR2")
    result = run_bench(bench(swapped), tmp_path / "swapped")
    print(result)
    assert result["errors"] == 8
