import re
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*(?:e[-+]?\d+)?)(meg|[fpnumk])?(?![\w.])", re.IGNORECASE)
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)")
SOURCE = re.compile(r"^v\w*\s+\S+\s+\S+\s+(pulse|pwl)\s*\((.*?)\)(.*)$", re.IGNORECASE)


def value(text, params):
    text = text.strip("{}'")
    text = NUMBER.sub(lambda m: repr(float(m.group(1)) * SUFFIX.get((m.group(2) or "").lower(), 1)), text)
    return eval(text, {"__builtins__": {}}, dict(params))


def cards(text):
    """Lines of a deck with continuations joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def sources(deck):
    """{name: (kind, [values], {keyword: value})} of the deck's PULSE and PWL voltage sources."""
    params, found = {}, {}
    for line in cards(deck.read_text()):
        words = line.split()
        if words and words[0].lower() == ".param":
            for name, text in ASSIGNMENT.findall(line[len(".param"):]):
                params[name] = value(text, params)
        if words and words[0].lower() == ".tran":
            numbers = [value(word, params) for word in words[1:]]
            found[".tran"] = ("tran", numbers, {})
        match = SOURCE.match(line)
        if match:
            kind, inside, rest = match.groups()
            numbers = [value(word, params) for word in inside.split()]
            keywords = {name.lower(): value(text, params) for name, text in ASSIGNMENT.findall(rest)}
            found[words[0].lower()] = (kind.lower(), numbers, keywords)
    return found


def largest_step(found):
    tstep, tstop = found[".tran"][1][:2]
    return found[".tran"][1][3] if len(found[".tran"][1]) > 3 else min(tstep, tstop / 50)


def resolved(found, numbers):
    """A PULSE is harmless where the largest step is a tenth of its edges, breakpoints or not."""
    return ".tran" in found and largest_step(found) <= 0.1 * min(numbers[3], numbers[4])


def clocked():
    return sorted(deck for deck in BENCHES.glob("*.sp")
                  if sources(deck).get("vclk", ("",))[0] == "pwl")


def test_the_clocked_benches_are_found():
    assert {deck.stem for deck in clocked()} >= {"step", "enable", "sequence", "ramp_en_high"}


@pytest.mark.parametrize("deck", sorted(BENCHES.glob("*.sp")), ids=lambda deck: deck.stem)
def test_no_source_repeats_from_an_edge(deck):
    # A PULSE repeats from the start of its rise, where ngspice can lose the breakpoint at the end
    # of the rise once its time is rounded coarsely, and cross the edge in one step.
    found = sources(deck)
    for name, (kind, numbers, _) in found.items():
        if kind == "pulse" and len(numbers) >= 7:
            assert resolved(found, numbers), f"{name} is a repeating PULSE"


@pytest.mark.parametrize("deck", clocked(), ids=lambda deck: deck.stem)
def test_the_clock_repeats_from_a_flat_point(deck):
    found = sources(deck)
    kind, numbers, keywords = found["vclk"]
    assert kind == "pwl" and "r" in keywords
    times, levels = numbers[0::2], numbers[1::2]
    start = times.index(keywords["r"])
    assert 0 < start < len(times) - 1
    assert levels[start - 1] == levels[start] == levels[start + 1]
    assert levels[0] == levels[-1] or levels[-1] == levels[start]
    # ngspice sets the next breakpoint only at the step after the repeat point, so that step must
    # not reach the next edge
    assert largest_step(found) < times[start + 1] - times[start]


def test_a_repeating_pulse_is_refused(tmp_path):
    deck = tmp_path / "old.sp"
    deck.write_text("title\n.param vdd=1.8 period=7.8125u\n"
                    "vclk clk_src 0 pulse(0 {vdd} 0 5n 5n {period/2-5n} {period})\n"
                    ".tran 2n 1m 0 200n\n")
    assert sources(deck)["vclk"][0] == "pulse"
    with pytest.raises(AssertionError, match="repeating PULSE"):
        test_no_source_repeats_from_an_edge(deck)


def test_a_pulse_with_every_edge_resolved_is_allowed(tmp_path):
    deck = tmp_path / "fine.sp"
    deck.write_text("title\n.param vdd=1.8 period=7.8125u\n"
                    "vclk clk_src 0 pulse(0 {vdd} 0 5n 5n {period/2-5n} {period})\n"
                    ".tran 0.1n 40u\n")
    test_no_source_repeats_from_an_edge(deck)


def test_a_clock_that_repeats_from_its_rise_is_refused(tmp_path):
    deck = tmp_path / "edge.sp"
    deck.write_text("title\n.param vdd=1.8 period=7.8125u\n"
                    "vclk clk_src 0 pwl(0 0 5n {vdd} {period/2} {vdd} {period/2+5n} 0 {period} 0) r=0\n")
    with pytest.raises((AssertionError, ValueError)):
        test_the_clock_repeats_from_a_flat_point(deck)


@pytest.mark.parametrize("deck", sorted(BENCHES.glob("*.sp")), ids=lambda path: path.name)
def test_every_deck_runs_ngspice_on_one_thread(deck):
    # signoff's start-up file sets one thread, but a deck rerun by hand in its run folder would
    # otherwise start two, as ngspice built with OpenMP does.
    lines = [line.strip().lower() for line in deck.read_text().splitlines()]
    control = lines.index(".control")
    run = next(index for index in range(control, len(lines)) if lines[index] in ("run", "op") or
               lines[index].startswith(("tran", "ac ", "noise", "dc ")))
    assert "set num_threads=1" in lines[control:run]
