# ============================================================================
# test_lef.py          macro LEF pins against the top level's ports
# ============================================================================

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEF = ROOT / "build" / "layout" / "pwcdc_core.lef"
SCHEMATIC = ROOT / "cells" / "pwcdc_core.spice"


def subckt_ports(text, name):
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if words[:2] == [".subckt", name]:
            ports = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return ports
    raise ValueError(f"no subcircuit {name}")


def lef_pins(text, macro):
    body = re.search(rf"^MACRO {macro}\s*$(.*?)^END {macro}\s*$", text, re.MULTILINE | re.DOTALL)
    if body is None:
        raise ValueError(f"no macro {macro}")
    pins = {}
    for name, pin in re.findall(r"^\s*PIN (\S+)\s*$(.*?)^\s*END \1\s*$", body.group(1),
                                re.MULTILINE | re.DOTALL):
        layers = re.findall(r"^\s*LAYER (\S+)", pin, re.MULTILINE)
        pins[name] = dict(direction=re.search(r"DIRECTION (\S+)", pin), layers=layers)
    return pins


def test_lef_pins_are_the_ports():
    ports = subckt_ports(SCHEMATIC.read_text(), "pwcdc_core")
    pins = lef_pins(LEF.read_text(), "pwcdc_core")
    assert sorted(pins) == sorted(ports)


def test_every_pin_has_metal():
    pins = lef_pins(LEF.read_text(), "pwcdc_core")
    assert all(pin["layers"] for pin in pins.values())


def test_parser_reads_continued_ports():
    text = ".subckt top A B\n+ C D\nX1 A B sub\n.ends top\n"
    assert subckt_ports(text, "top") == ["A", "B", "C", "D"]


def test_parser_sees_a_missing_pin():
    lef = "MACRO top\n  PIN A\n    PORT\n      LAYER met4 ;\n    END\n  END A\nEND top\n"
    assert sorted(lef_pins(lef, "top")) != ["A", "B"]


def test_self_test_pin_is_an_input():
    pins = lef_pins(LEF.read_text(), "pwcdc_core")
    assert "ST" in pins
    assert pins["ST"]["direction"].group(1) == "INPUT"
