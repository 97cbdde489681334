import numpy as np
import pytest

from colnotch import calc, capbench, crossterms, model, runfiles


def text(extra=None):
    values = calc.table_values(calc.read_table())
    matrix = capbench.matrix_of({side: values for side in calc.SIDES})
    for key, (unswitched, switched) in (extra or {}).items():
        matrix[key] = (unswitched, switched, 0.0)
    loads = {phase: dict.fromkeys(capbench.NODES, 1e-11) for phase in capbench.PHASES}
    tables = [(0.0, np.linspace(-1.0, 1.0, 5), np.full(5, 1e4))] * 2
    return model.parameter_text(0.9, matrix, loads, tables)


def test_named_branches_are_no_cross_terms():
    terms = crossterms.matrix_terms(text())
    named = crossterms.named_terms()
    assert len(named) == 14 and all(terms[name] != 0 for name in named)
    assert all(value == 0 for _, value in crossterms.largest_cross_terms(text(), count=None))


@pytest.mark.parametrize("first, second", [(2e-15, -5e-15), (-5e-15, 2e-15)])
def test_largest_cross_terms_by_magnitude_in_either_order(first, second):
    found = crossterms.largest_cross_terms(text({("o1p", "s1n"): (first, 0.0),
                                                 ("inp", "s2p"): (0.0, second)}), count=2)
    names = dict(found)
    assert found[0][1] == -5e-15
    assert names["unswitched_o1p_s1n"] == first and names["switched_inp_s2p"] == second


def test_without_zeroes_only_the_listed_terms():
    source = text({("o1p", "s1n"): (2e-15, 0.0)})
    changed = crossterms.matrix_terms(crossterms.without(source, {"unswitched_o1p_s1n"}))
    kept = crossterms.matrix_terms(source)
    assert changed["unswitched_o1p_s1n"] == 0.0
    assert changed["unswitched_o1p_s1p"] == kept["unswitched_o1p_s1p"] > 0


def test_a_file_short_of_terms_fails():
    source = "\n".join(line for line in text().splitlines() if not line.startswith("switched_o2n"))
    with pytest.raises(runfiles.RunError):
        crossterms.matrix_terms(source)


def test_a_garbled_term_fails():
    with pytest.raises(runfiles.RunError):
        crossterms.matrix_terms(text().replace("switched_inp_s1p ", "switched_inp_s1p 1 "))
