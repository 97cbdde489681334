from pathlib import Path

import numpy as np
import pytest

from colnotch import calc, logic

CASES = Path(__file__).resolve().parent / "cases"
SIMPLE = {"D": 10.0, "G": 1.0, "C": 2.0, "B": 4.0, "I": 2.0, "A": 1.0, "E": 1.0}


def read_case(name):
    return (CASES / name).read_text()


# Bench output

def test_clean_run():
    found = logic.read_figures(read_case("logic_run.log"))
    assert found == {"failures": 0, "unknown_outputs": 0, "checks": 1544, "compared_outputs": 640}


def test_failing_run():
    text = read_case("logic_hold_count.log")
    found = logic.read_figures(text)
    assert found["failures"] == 18
    assert len(logic.failure_lines(text)) == 18


@pytest.mark.parametrize("name", ["logic_fatal.log", "logic_garbled.log", "logic_missing.log"])
def test_bad_run(name):
    with pytest.raises(logic.LogicError):
        logic.read_figures(read_case(name))


@pytest.mark.parametrize("change", [
    lambda text: text.replace("logic_bench: end of run", ""),
    lambda text: text.replace("checks = 1544", "checks = 0"),
    lambda text: text.replace("failures = 0", "failures = -1"),
    lambda text: text.replace("failures = 0", "failures = 0\nfailures = 0"),
    lambda text: text.replace("failures = 0", "failures = 1"),
    lambda text: "",
])
def test_changed_run(change):
    with pytest.raises(logic.LogicError):
        logic.read_figures(change(read_case("logic_run.log")))


def test_no_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(logic.LogicError):
        logic.main()


# Expected output

def test_expected_by_hand():
    # a 0.6 V step at cycle 2: I/(B + E) passes at once, then C and A take their share
    caps = {"p": dict(SIMPLE), "n": dict(SIMPLE)}
    output = logic.expected_output(caps, logic.stimulus(4, 2, 0.6))
    assert output == pytest.approx([0.0, 0.0, 0.24, 0.1944], abs=1e-15)


def test_expected_drawn():
    values = logic.capacitors()
    inputs = logic.stimulus()
    output = logic.expected_output(values, inputs)
    p = values["p"]
    assert np.all(output[:logic.STEP_CYCLE] == 0)
    assert output[logic.STEP_CYCLE] == pytest.approx(logic.STEP_V * p["I"] / (p["B"] + p["E"]))
    assert np.max(np.abs(output)) < logic.TABLE_SPAN_V


def test_expected_text():
    lines = logic.expected_text([0.0, 0.6], [0.0, 0.25]).splitlines()
    assert [list(map(float, line.split())) for line in lines] == [[0.0, 0.0], [0.6, 0.25]]


def test_parameter_text():
    values = logic.capacitors()
    lines = logic.parameter_text(values).splitlines()
    words = dict(line.split()[:2] for line in lines if not line.startswith(("ota1 ", "ota2 ")))
    assert float(words["vcm"]) == logic.VCM
    for side in calc.SIDES:
        caps = values[side]
        assert float(words[f"unswitched_o1{side}_s1{side}"]) == caps["D"]
        assert float(words[f"switched_in{side}_s1{side}"]) == -caps["G"]
        assert float(words[f"switched_o2{side}_s1{side}"]) == -caps["C"]
        assert float(words[f"unswitched_o2{side}_s2{side}"]) == caps["B"]
        assert float(words[f"unswitched_in{side}_s2{side}"]) == caps["I"]
        assert float(words[f"switched_o1{side}_s2{side}"]) == caps["A"]
        assert float(words[f"switched_o2{side}_s2{side}"]) == caps["E"]
        assert float(words[f"unswitched_o1{side}_s2{side}"]) == 0.0
        plates = 2 * calc.Strays().plate
        moving1 = float(words[f"transfer_load_s1{side}"]) - float(words[f"hold_load_s1{side}"])
        moving2 = float(words[f"transfer_load_s2{side}"]) - float(words[f"hold_load_s2{side}"])
        assert moving1 == pytest.approx(caps["G"] + caps["C"] + plates, rel=1e-12)
        assert moving2 == pytest.approx(caps["A"] + caps["E"] + plates, rel=1e-12)
        assert float(words[f"hold_load_s1{side}"]) > caps["D"]
        assert float(words[f"hold_load_s2{side}"]) > caps["B"] + caps["I"]
    gains = [float(line.split()[2]) for line in lines if line.startswith(("ota1 ", "ota2 "))]
    assert len(gains) == 4 and min(gains) >= 1e30
    assert float(words["ota1_offset"]) == 0.0 and float(words["ota2_offset"]) == 0.0
    assert lines[-1] == "end 0"


def test_bad_table():
    with pytest.raises(calc.TableError):
        logic.capacitors(CASES / "captable_nan.csv")
