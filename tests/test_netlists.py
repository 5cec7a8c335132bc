import re
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def lines(path):
    return (ROOT / path).read_text().splitlines()


def cap_size(path, name):
    for line in lines(path):
        fields = line.split(";")[0].split()
        if fields and fields[0].lower() == name:
            size = dict(field.lower().split("=") for field in fields if "=" in field)
            return size["w"], size["l"]
    raise AssertionError(f"{name} not found in {path}")


def test_cref_copy_in_farnets_is_the_switches_capacitor():
    assert cap_size("benches/farnets.sp", "xcopy") == cap_size("cells/switches.spice", "xcref")


def test_dac_bits_have_binary_unit_counts():
    units = Counter()
    for line in lines("cells/dac_array.spice"):
        match = re.match(r"^x\S*\s.*\bD(\d)\s+DB\1\s+OUT\s+dac_unit\s*$", line, re.IGNORECASE)
        if match:
            units[int(match.group(1))] += 1
    assert dict(units) == {k: 2**k for k in range(5)}


def test_no_multiplier_on_own_subcircuits():
    own = set()
    for path in (ROOT / "cells").glob("*.spice"):
        own |= {m.group(1).lower() for m in re.finditer(r"^\.subckt\s+(\S+)", path.read_text(), re.M | re.I)}
    decks = list((ROOT / "cells").glob("*.spice")) + list((ROOT / "benches").glob("*.sp"))
    for path in decks:
        for line in path.read_text().splitlines():
            fields = line.split(";")[0].lower().split()
            if fields and fields[0].startswith("x") and own & set(fields):
                assert not any(field.startswith("m=") for field in fields), f"{path.name}: {line}"
