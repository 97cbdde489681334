from colnotch import calc, corenet

NODE_SIDE = {"s1p", "s1n", "s2p", "s2n"} | {
    f"{role.lower()}_right_{side}" for role in corenet.BRANCHES for side in calc.SIDES}
SIGNAL_SIDE = {"inp", "inn", "o1p", "o1n", "o2p", "o2n"} | {
    f"{role.lower()}_left_{side}" for role in corenet.BRANCHES for side in calc.SIDES}


def mims(text):
    return [line.split() for line in text.splitlines()
            if line.startswith("XC") and corenet.MIM in line]


def test_committed_core_is_the_generator_output():
    table = calc.read_table()
    assert corenet.NETLIST.read_text() == corenet.netlist(table)


def test_every_mim_has_its_top_plate_on_the_summing_node_side():
    devices = mims(corenet.netlist(calc.read_table()))
    assert len(devices) == 2 * sum(cap.units + cap.pieces for cap in calc.design().values())
    for name, top, bottom, *_ in devices:
        assert top in NODE_SIDE, (name, top)
        assert bottom in SIGNAL_SIDE, (name, bottom)


def test_each_role_joins_its_own_nets():
    devices = mims(corenet.netlist(calc.read_table()))
    expected = {"D": ("s1", "o1"), "B": ("s2", "o2"), "I": ("s2", "in"),
                "G": ("g_right_", "g_left_"), "C": ("c_right_", "c_left_"),
                "A": ("a_right_", "a_left_"), "E": ("e_right_", "e_left_")}
    for name, top, bottom, *_ in devices:
        role, side = name[2], name[4].lower()
        assert (top, bottom) == tuple(net + side for net in expected[role]), name


def test_a_swapped_plate_order_is_caught():
    text = corenet.netlist(calc.read_table())
    first = next(line for line in text.splitlines() if line.startswith("XCG_P_F1"))
    name, top, bottom, *rest = first.split()
    swapped = text.replace(first, " ".join([name, bottom, top, *rest]))
    tops = {words[1] for words in mims(swapped)}
    assert not tops <= NODE_SIDE
