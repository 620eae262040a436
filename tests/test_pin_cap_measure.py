import re

import pytest

from stand_in import ROOT, ngspice

GROUPS = {"clk": ["clk"], "ren": ["ren"], "wen": ["wen"], "sleep": ["sleep"], "test": ["test"],
          "addr": [f"addr{i}" for i in range(4)], "din": [f"din{i}" for i in range(16)],
          "trim": [f"trim{i}" for i in range(5)], "bist_code": [f"bist_code{i}" for i in range(5)]}
NAMES = {f"cap_{group}_ff" for group in GROUPS}


def deck(capacitance_ff, cut=None, paste=""):
    """The pin_cap deck at 1.2 V around a stand-in macro with a capacitor to VSS on every input pin."""
    title, rest = (ROOT / "benches" / "pin_cap.sp").read_text().split("\n", 1)
    ports = re.search(r"(?ms)^XM (.*?) limnand_macro", rest).group(1).replace("\n+", " ").split()
    inputs = [pin for pins in GROUPS.values() for pin in pins]
    assert [port for port in ports if port in inputs] == ports[:len(inputs)]
    stand_in = [".subckt limnand_macro " + " ".join(ports[:-3]) + " vdd vdda vss"]
    stand_in += [f"C{pin} {pin} vss {capacitance_ff[pin]}f" for pin in inputs if capacitance_ff.get(pin)]
    stand_in.append(".ends")
    rest = rest.replace(".include ../cells/limnand_macro.spice", "\n".join(stand_in))
    rest = rest.replace(".include zero_preset.inc", "")
    text = "\n".join([title, ".param vdd=1.2", rest])
    if cut:
        assert cut in text
        text = text.replace(cut, paste)
    return text


def run(tmp_path, capacitance_ff, **edit):
    out = ngspice(tmp_path, deck(capacitance_ff, **edit), "pin_cap.sp", timeout=120)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)", out.stdout) if name in NAMES}
    return figures, out


def known(largest_first):
    """2 fF on every pin, and in each group of several pins one larger pin at its first or last place."""
    capacitance = {pin: 2.0 for pins in GROUPS.values() for pin in pins}
    capacitance.update({"clk": 6.5, "ren": 3.0, "wen": 3.5, "sleep": 4.0, "test": 2.5})
    for group, larger in [("addr", 5.0), ("din", 4.5), ("trim", 3.2), ("bist_code", 8.0)]:
        pins = GROUPS[group]
        capacitance[pins[0] if largest_first else pins[-1]] = larger
    return capacitance


# KNOWN CAPACITORS
@pytest.mark.parametrize("largest_first", [True, False])
def test_known_capacitors(tmp_path, largest_first):
    figures, out = run(tmp_path, known(largest_first))
    assert set(figures) == NAMES, out.stdout[-2000:]
    expected = {"clk": 6.5, "ren": 3.0, "wen": 3.5, "sleep": 4.0, "test": 2.5,
                "addr": 5.0, "din": 4.5, "trim": 3.2, "bist_code": 8.0}
    for group, value in expected.items():
        assert figures[f"cap_{group}_ff"] == pytest.approx(value, rel=0.02), group


def test_each_pin_listed(tmp_path):
    capacitance = known(True)
    _, out = run(tmp_path, capacitance)
    listed = {pin: (float(rise), float(fall))
              for pin, rise, fall in re.findall(r"(?m)^pin (\w+) rise_ff (\S+) fall_ff (\S+)", out.stdout)}
    assert set(listed) == set(capacitance)
    for pin, (rise, fall) in listed.items():
        assert rise == pytest.approx(capacitance[pin], rel=0.02), pin
        assert fall == pytest.approx(capacitance[pin], rel=0.02), pin


# MISSING OR GARBLED INPUT
def test_missing_pin_current_fails(tmp_path):
    figures, out = run(tmp_path, known(True), cut="q_din6 q_din7", paste="q_din6")
    assert not figures and "Error: the pin check lacks" in out.stdout


def test_pin_without_charge_fails(tmp_path):
    capacitance = known(True)
    capacitance["trim2"] = 0
    figures, out = run(tmp_path, capacitance)
    assert not figures and "Error: the pin check lacks" in out.stdout


def test_stopped_run_fails(tmp_path):
    figures, out = run(tmp_path, known(True), cut="tran 0.5n 152n", paste="tran 0.5n 100n")
    assert not figures and "Error: the pin check lacks" in out.stdout
