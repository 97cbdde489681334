import numpy as np
import pytest

from colnotch import runfiles

SHOW = """ Capacitor: Fixed capacitor
     device    c.xdut.xcg_p_f1.c1   c.xdut.xcd_p_002.c1   c.xdut.xcd_p_001.c1
      model                     C                     C                     C
capacitance            4.7895e-14           1.96895e-13           1.9e-13

     device    c.cadcp
      model    C
capacitance    2e-12
"""


def test_capacitor_table():
    values = runfiles.capacitors(SHOW)
    assert values["c.xdut.xcg_p_f1.c1"] == pytest.approx(4.7895e-14)
    assert values["c.xdut.xcd_p_001.c1"] == pytest.approx(1.9e-13)
    assert values["c.cadcp"] == pytest.approx(2e-12)
    assert len(values) == 4


@pytest.mark.parametrize("text", ["", "capacitance 1e-12\n", SHOW.replace("1.9e-13", "nan?")])
def test_capacitor_table_garbled(text):
    with pytest.raises(runfiles.RunError):
        runfiles.capacitors(text)


PRINTED = """Circuit: colnotch step
@c.xdut.xcore.xcg_p_f1.c1[capacitance] = 4.7895000000e-14
@c.xdut.xcore.xcd_p_002.c1[capacitance] = 1.9689500000e-13
 @c.xdut.xcore.xcd_p_001.c1[capacitance] = 1.9e-13
power_mw = 0.2
"""


def test_printed_capacitances():
    values = runfiles.printed_parameters(PRINTED, "capacitance")
    assert values["c.xdut.xcore.xcg_p_f1.c1"] == pytest.approx(4.7895e-14)
    assert values["c.xdut.xcore.xcd_p_001.c1"] == pytest.approx(1.9e-13)
    assert len(values) == 3


@pytest.mark.parametrize("text", ["", "capacitance 1e-12\n", PRINTED.replace("1.9e-13", "nan?")])
def test_printed_capacitances_garbled(text):
    with pytest.raises(runfiles.RunError):
        runfiles.printed_parameters(text, "capacitance")


def test_figures_last_value_wins():
    text = "period_s = 1e-6\nnoise\nperiod_s            =  7.8125e-06 \npower_mw = 0.25 from= 0\n"
    assert runfiles.figures(text, ["period_s", "power_mw"]) == {"period_s": 7.8125e-06, "power_mw": 0.25}
    with pytest.raises(runfiles.RunError, match="step_time_s"):
        runfiles.figures(text, ["step_time_s"])


def test_waveforms(tmp_path):
    time = np.linspace(0, 1e-3, 11)
    path = tmp_path / "w.dat"
    np.savetxt(path, np.column_stack([time, 2 * time, time, -time]))
    read_time, (first, second) = runfiles.waveforms(path, 2)
    assert np.array_equal(read_time, time) and np.allclose(first, 2 * time) and np.allclose(second, -time)
    with pytest.raises(runfiles.RunError):
        runfiles.waveforms(path, 3)
    with pytest.raises(runfiles.RunError):
        runfiles.waveforms(tmp_path / "absent.dat", 1)
    path.write_text("0 1 0 garbled\n")
    with pytest.raises(runfiles.RunError):
        runfiles.waveforms(path, 2)


def test_sample_inside_run_only():
    time = np.array([0.0, 1.0, 2.0])
    assert runfiles.sample(time, np.array([0.0, 10.0, 30.0]), [0.5, 1.5]) == pytest.approx([5.0, 20.0])
    with pytest.raises(runfiles.RunError):
        runfiles.sample(time, time, [2.5])
