"""The largest cross terms of a model run's charge matrix and what each does to the notch.

python3 -m colnotch.crossterms [MODEL_RUN_FOLDER] reads model.par and ideal.par of one model run
(by default the tt run of the last sign-off), removes each of the largest terms that belong to no
named branch in turn, and prints the model's attenuation at 60.0 Hz and its Q error without it.
"""

import sys
import tempfile
from pathlib import Path

from colnotch import calc, capbench, model, runfiles

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "signoff" / "colnotch" / "spec" / "model" / "tt"
KINDS = {"u": "unswitched", "s": "switched"}
SHOWN = 8


def named_terms():
    """Parameter names of the named branches' charges."""
    return {f"{KINDS[kind]}_{signal}{side}_{node}{side}"
            for (signal, node, kind) in capbench.BRANCHES for side in calc.SIDES}


def matrix_terms(text):
    """{name: F per volt} of every charge term in a parameter file's text."""
    terms = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith(tuple(f"{kind}_" for kind in KINDS.values())):
            if len(words) != 2:
                raise runfiles.RunError(f"parameter line '{line}' is garbled")
            terms[words[0]] = float(words[1])
    expected = 2 * len(capbench.TERMINALS) * len(capbench.NODES)
    if len(terms) != expected:
        raise runfiles.RunError(f"the parameter file holds {len(terms)} charge terms, not {expected}")
    return terms


def without(text, names):
    """The parameter file's text with the listed terms set to zero."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        lines.append(f"{words[0]} 0" if words and words[0] in names else line)
    return "\n".join(lines) + "\n"


def largest_cross_terms(text, count=SHOWN):
    """[(name, F per volt)] of the cross terms of largest magnitude, largest first."""
    cross = {name: value for name, value in matrix_terms(text).items() if name not in named_terms()}
    return sorted(cross.items(), key=lambda item: -abs(item[1]))[:count]


def notch_and_q(program, folder, parameters, ideal):
    found = {name: value for name, value, _ in model.figures(program, folder, parameters, ideal)}
    return found["attenuation_60hz_db"], found["q_change_pct"]


def main():
    source = Path(sys.argv[1]) if len(sys.argv) > 1 else FOLDER
    actual, ideal = (runfiles.read_text(source / name) for name in ("model.par", "ideal.par"))
    terms = largest_cross_terms(actual)
    with tempfile.TemporaryDirectory() as scratch:
        scratch = Path(scratch)
        program = model.build(scratch)

        def run(names, label):
            paths = []
            for text, kind in ((actual, "actual"), (ideal, "ideal")):
                path = scratch / f"{label}_{kind}.par"
                path.write_text(without(text, names))
                paths.append(path)
            return notch_and_q(program, scratch, *paths)

        full = run(set(), "full")
        print(f"model run {source}")
        print(f"all terms: attenuation {full[0]:.3f} dB, Q change {full[1]:+.5f} %")
        bare = run({name for name, _ in largest_cross_terms(actual, count=None)}, "bare")
        print(f"no cross term: attenuation {bare[0]:.3f} dB, Q change {bare[1]:+.5f} %")
        print("| term | fF | attenuation without it (dB) | change of the notch (dB) | Q change without it (%) |")
        print("|---|---|---|---|---|")
        for name, value in terms:
            alone = run({name}, name)
            print(f"| {name} | {1e15 * value:+.4f} | {alone[0]:.3f} | {full[0] - alone[0]:+.3f} | "
                  f"{alone[1]:+.5f} |")


if __name__ == "__main__":
    try:
        main()
    except runfiles.RunError as error:
        sys.exit(f"crossterms: {error}")
