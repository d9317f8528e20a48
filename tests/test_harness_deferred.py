"""The harness writes a deferred input only with the next event of another input (tb/harness.py,
DEFERRED), which is exact only while the RTL reads that input in flip-flops clocked by something
else. This test reads every RTL source and holds each deferred input to that."""

import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tb"))


def deferred_names():
    text = (ROOT / "tb" / "harness.py").read_text()
    found = re.search(r"^DEFERRED = \(([^)]*)\)", text, re.M)
    assert found, "no DEFERRED tuple in tb/harness.py"
    return re.findall(r'"(\w+)"', found.group(1))


def uses_outside_sampling(text, name):
    """Lines that read name other than as a port, a same-named port connection or the whole
    right-hand side of a nonblocking assignment, and every sensitivity list that names it."""
    word = re.compile(rf"\b{name}\b")
    bad = []
    for number, line in enumerate(text.splitlines(), 1):
        code = line.split("//")[0]
        if not word.search(code):
            continue
        if re.match(rf"^\s*input\s+(logic|wire)?\s*(\[[^\]]*\])?\s*{name}\s*,?\s*$", code):
            continue
        connections = re.findall(rf"\.\s*(\w+)\s*\(\s*{name}\s*\)", code)
        rest = re.sub(rf"\.\s*{name}\s*\(\s*{name}\s*\)", "", code)
        if connections and all(port == name for port in connections) and not word.search(rest):
            continue
        if "@" not in code and re.match(rf"^\s*\w+(\s*\[[^\]]*\])?\s*<=\s*{name}\s*;\s*$", code):
            continue
        bad.append(f"{number}: {line.strip()}")
    return bad


def test_deferred_inputs_are_only_sampled():
    names = deferred_names()
    assert names, "DEFERRED is empty"
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    assert sources, "no RTL sources"
    bad = []
    for path in sources:
        text = path.read_text()
        for name in names:
            bad += [f"{path.name}:{entry}" for entry in uses_outside_sampling(text, name)]
    assert not bad, "a deferred input is read outside a flip-flop's data input:\n" + "\n".join(bad)


def test_a_combinational_read_is_found():
    text = (CASES / "deferred_input_read.sv").read_text()
    bad = uses_outside_sampling(text, "cnt")
    assert len(bad) == 3, bad
