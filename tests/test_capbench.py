import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from colnotch import calc, capbench, runfiles

CASES = pathlib.Path(__file__).resolve().parent / "cases"
STAND_IN = CASES / "capbench_core.spice"
VDD = 1.8
PLATE = 1e-12
COUPLE = 2e-15
DIRECT = 1.5e-15
FLOOR = 2e-14
VALUES = {"D": 10e-12, "G": 50e-15, "C": 1.2e-12, "B": 12e-12, "I": 6e-12, "A": 51e-15,
          "E": 169e-15}


def header(folder, plate=PLATE, couple=COUPLE, direct=DIRECT):
    path = folder / "header.spice"
    path.write_text(f"* stand-in header\n.param plate={plate} couple={couple} direct={direct}\n"
                    f".option cshunt={FLOOR}\n.temp 27\n")
    return path


def measure(folder, netlist=STAND_IN):
    return capbench.measure(folder, header(folder), netlist, VDD)


@pytest.fixture(scope="module")
def stand_in(tmp_path_factory):
    folder = tmp_path_factory.mktemp("capbench")
    matrix, loads = measure(folder)
    values, cross = capbench.branch_values(matrix)
    lines, name = capbench.report(matrix, loads)
    return values, cross, dict((line[0], line[1]) for line in lines), name


# Branches of the stand-in

@pytest.mark.parametrize("role", calc.ROLES)
def test_every_branch_of_side_n_is_its_capacitor(stand_in, role):
    values = stand_in[0]
    assert values["n"][role] == pytest.approx(VALUES[role], rel=1e-5)


@pytest.mark.parametrize("role", [role for role in calc.ROLES if role != "G"])
def test_side_p_matches_where_nothing_couples(stand_in, role):
    assert stand_in[0]["p"][role] == pytest.approx(VALUES[role], rel=1e-5)


def test_coupling_across_g_counts_in_g(stand_in):
    assert stand_in[0]["p"]["G"] == pytest.approx(VALUES["G"] + COUPLE, rel=1e-5)


def test_a_signal_straight_into_a_summing_node_is_the_largest_cross_term(stand_in):
    _, cross, figures, name = stand_in
    assert name == "inp_s1p_u"
    assert cross["inp_s1p_u"] == pytest.approx(DIRECT, rel=1e-3)
    assert figures["cross_max_ff"] == pytest.approx(DIRECT * 1e15, rel=1e-3)
    others = [abs(value) for key, value in cross.items() if key != "inp_s1p_u"]
    assert max(others) < 1e-19


def test_strays_to_ground_count_only_as_node_load(stand_in):
    figures = stand_in[2]
    floor = 3 * FLOOR
    s1 = VALUES["D"] + VALUES["C"] + VALUES["G"] + PLATE / 5 + PLATE / 2 + floor
    s2 = (VALUES["B"] + VALUES["I"] + VALUES["A"] + VALUES["E"] + PLATE / 5 + PLATE / 2
          + floor)
    assert figures["load_s1n"] == pytest.approx(s1 / VALUES["D"], rel=1e-5)
    assert figures["load_s1p"] == pytest.approx((s1 + COUPLE + DIRECT) / VALUES["D"], rel=1e-5)
    assert figures["load_s2n"] == pytest.approx(s2 / VALUES["B"], rel=1e-5)
    assert figures["load_s2p"] == pytest.approx(s2 / VALUES["B"], rel=1e-5)


def test_the_switched_branches_leave_the_node_in_its_hold_phase(stand_in):
    # Both switched branches of a node take their capacitor, its node-side plate stray and its
    # floor away. The coupling across G sits between G's plates, so it goes with G, while the
    # direct coupling from inp stays on s1p.
    figures = stand_in[2]
    leaving1 = VALUES["C"] + VALUES["G"] + PLATE / 5 + 2 * FLOOR
    leaving2 = VALUES["A"] + VALUES["E"] + PLATE / 5 + 2 * FLOOR
    assert figures["switched_load_s1n_ff"] == pytest.approx(1e15 * leaving1, rel=1e-5)
    assert figures["switched_load_s1p_ff"] == pytest.approx(1e15 * (leaving1 + COUPLE), rel=1e-5)
    assert figures["switched_load_s2n_ff"] == pytest.approx(1e15 * leaving2, rel=1e-5)
    assert figures["switched_load_s2p_ff"] == pytest.approx(1e15 * leaving2, rel=1e-5)


def test_unequal_hold_loads_stay_with_their_own_nodes(tmp_path):
    # Unequal plate strays on s1p and s1n: each node's own value must come back, not its twin's.
    text = STAND_IN.read_text().replace("CS1P s1p 0 {plate/2}", "CS1P s1p 0 {plate}")
    netlist = tmp_path / "unequal.spice"
    netlist.write_text(text)
    _, loads = measure(tmp_path, netlist)
    hold = loads["hold"]
    assert hold["s1p"] - hold["s1n"] == pytest.approx(PLATE / 2 + DIRECT, rel=1e-4)
    assert hold["s1n"] == pytest.approx(VALUES["D"] + PLATE / 2 + FLOOR, rel=1e-5)


def test_coefficients_follow_the_measured_capacitors(stand_in):
    figures = stand_in[2]
    values = VALUES
    kz = values["A"] * values["G"] / (values["D"] * values["I"])
    assert figures["kz_n"] == pytest.approx(kz, rel=3e-4)
    assert figures["kp_n"] == pytest.approx(values["A"] * values["C"] / (values["B"] * values["D"]),
                                            rel=3e-4)
    assert figures["eb_n"] == pytest.approx(values["E"] / values["B"], rel=3e-4)
    error = 100 * (kz / calc.targets().kz - 1)
    assert figures["kz_error_n_pct"] == pytest.approx(error, rel=1e-3)


# Picking the worst

def exact_caps(kz_scale):
    """Capacitors that meet the targets exactly, with kz scaled through G."""
    target = calc.targets()
    caps = {"D": 1.0, "I": 0.5, "B": 1.0, "A": 0.25}
    caps["G"] = kz_scale * target.kz * caps["D"] * caps["I"] / caps["A"]
    caps["C"] = target.kp * caps["B"] * caps["D"] / caps["A"]
    caps["E"] = target.damping * caps["B"]
    return caps


@pytest.mark.parametrize("first, second", [(1.0003, 0.9995), (0.9995, 1.0003)])
def test_kz_error_is_the_larger_magnitude_of_either_side(first, second):
    loads = {phase: dict.fromkeys(capbench.NODES, 1.0) for phase in capbench.PHASES}
    lines, _ = capbench.report(capbench.matrix_of({"p": exact_caps(first), "n": exact_caps(second)}), loads)
    figures = {name: value for name, value, _ in lines}
    assert figures["kz_error_p_pct"] == pytest.approx(100 * (first - 1), abs=1e-9)
    assert figures["kz_error_n_pct"] == pytest.approx(100 * (second - 1), abs=1e-9)
    assert figures["kz_error_pct"] == pytest.approx(0.05, abs=1e-9)


@pytest.mark.parametrize("values", [{"a": 2.0, "b": -3.0}, {"a": -3.0, "b": 2.0}])
def test_largest_picks_the_magnitude_in_either_order(values):
    value, key = capbench.largest(values)
    assert value == -3.0
    assert values[key] == -3.0


# Timing of the windows

def test_each_step_lands_where_its_node_transfers():
    timing = capbench.Timing()
    delays = {}
    for terminal, when in timing.steps():
        for node in ("s1p", "s2p"):
            delays[terminal[:2], node[:2]] = (timing.transfer_window(node, when)
                                              - timing.window(node, when))
    assert delays == {("in", "s1"): 1, ("o1", "s1"): 1, ("o2", "s1"): 0,
                      ("in", "s2"): 0, ("o1", "s2"): 0, ("o2", "s2"): 0}


def test_window_boundaries_fall_in_the_gap_after_the_delayed_phase():
    timing = capbench.Timing()
    for node, phase in (("s1p", "p1"), ("s2n", "p2")):
        end = timing.boundary(node, 7)
        assert timing.phase_end(7, phase) + timing.delay + timing.edge < end
        assert end < timing.phase_end(7, phase) + timing.delay + timing.gap
        assert timing.window(node, end - 1e-9) == 7
        assert timing.window(node, end + 1e-9) == 8


# Ports

def test_ports_are_read_by_name_across_continuation_lines():
    text = "* core\n.SUBCKT COLNOTCH_CORE VDD vss\n+ inp inn\nX1 a b c\n.ends\n"
    assert capbench.subckt_ports(text) == ["vdd", "vss", "inp", "inn"]


def test_an_unknown_port_fails():
    with pytest.raises(capbench.BenchError, match="unknown \\['vsubs'\\]"):
        capbench.instance(list(capbench.PORTS) + ["vsubs"])


def test_the_core_is_wired_by_port_name_in_any_order():
    ports = list(reversed(capbench.PORTS))
    assert capbench.instance(ports) == f"xcore {' '.join(ports)} colnotch_core"


# Failures

def test_a_delayed_branch_wired_undelayed_fails_on_its_sign(tmp_path):
    text = STAND_IN.read_text()
    text = text.replace("SG_P_NODE g_right_p s1p p1", "SG_P_NODE g_right_p s1p p2")
    text = text.replace("SG_P_BIAS g_right_p vcmi p2", "SG_P_BIAS g_right_p vcmi p1")
    netlist = tmp_path / "swapped.spice"
    netlist.write_text(text)
    matrix, loads = measure(tmp_path, netlist)
    with pytest.raises(capbench.BenchError, match="G on side p"):
        capbench.report(matrix, loads)


def test_a_netlist_without_the_core_fails(tmp_path):
    netlist = tmp_path / "empty.spice"
    netlist.write_text("* nothing\n")
    with pytest.raises(runfiles.RunError, match="no .subckt colnotch_core"):
        measure(tmp_path, netlist)


def test_a_core_with_a_missing_port_fails(tmp_path):
    netlist = tmp_path / "short.spice"
    netlist.write_text(STAND_IN.read_text().replace(" hold hold_n\n", " hold\n", 1))
    with pytest.raises(capbench.BenchError, match="missing \\['hold_n'\\]"):
        measure(tmp_path, netlist)


def test_an_ngspice_error_fails(tmp_path):
    netlist = tmp_path / "broken.spice"
    netlist.write_text(STAND_IN.read_text().replace("sw vt=0.9", "nomodel vt=0.9"))
    with pytest.raises(runfiles.RunError, match="ngspice"):
        measure(tmp_path, netlist)


def test_a_short_charge_file_fails(tmp_path):
    path = tmp_path / "charges.dat"
    time = np.linspace(0, 1e-6, 11)
    np.savetxt(path, np.column_stack([time, time] * 4))
    with pytest.raises(capbench.BenchError, match="before the end of the run"):
        capbench.read_charges(path, 2e-6)


def test_a_garbled_charge_file_fails(tmp_path):
    path = tmp_path / "charges.dat"
    path.write_text("0 0 0 0 0 0 0 0\n1e-6 1 1e-6 nonsense 1e-6 1 1e-6 1\n")
    with pytest.raises(runfiles.RunError):
        capbench.read_charges(path, 1e-6)


def test_a_missing_charge_file_fails(tmp_path):
    with pytest.raises(runfiles.RunError):
        capbench.read_charges(tmp_path / "charges.dat", 1e-6)


def test_the_command_exits_non_zero_outside_a_run(tmp_path):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    root = pathlib.Path(__file__).resolve().parent.parent
    result = subprocess.run([sys.executable, "-m", "colnotch.capbench"], cwd=root,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert "=" not in result.stdout



def test_clock_generator_drives_the_phases_with_the_top_levels_wiring():
    lines = capbench.clock_sources(capbench.Timing(), 1.8, "clkgen")
    assert any(line.startswith("xclkgen vdd vss clk run p1 p1_n p1d p1d_n p2 p2_n p2d p2d_n")
               for line in lines)
    loaded = sorted(line.split()[1] for line in lines if line.startswith("c"))
    assert loaded == sorted(capbench.CLOCKS)
    # the clock falls as p1 ends, clock_lead early, and no ideal phase is left
    timing = capbench.Timing()
    clock = next(line for line in lines if line.startswith("Vclk"))
    assert float(clock.split("pulse(")[1].split()[2]) == pytest.approx(
        timing.phase_end(0, "p1") - timing.clock_lead)
    assert not any(line.startswith("Vp") for line in lines)


def test_ideal_clocks_are_eight_pulses():
    lines = capbench.clock_sources(capbench.Timing(), 1.8, "ideal")
    assert sorted(line.split()[1] for line in lines) == sorted(capbench.CLOCKS)


def test_unknown_clocks_and_unloaded_clock_lines_are_refused():
    with pytest.raises(runfiles.RunError):
        capbench.clock_sources(capbench.Timing(), 1.8, "nokit")
    top = capbench.TOP.read_text()
    with pytest.raises(runfiles.RunError):
        capbench.phase_wiring("\n".join(line for line in top.splitlines()
                                        if not line.startswith("cwp2d ")))


def test_main_takes_only_the_clocks_option():
    with pytest.raises(runfiles.RunError):
        capbench.main(["--clocks", "nokit"])
    with pytest.raises(runfiles.RunError):
        capbench.main(["--edges"])
