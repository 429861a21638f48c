import importlib.util
import os
import sys

from run_cases import run_tests

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

specification = importlib.util.spec_from_file_location(
    "hold_leakage_split", os.path.join(ROOT, "benches", "hold_leakage_split.py"))
split = importlib.util.module_from_spec(specification)
specification.loader.exec_module(split)

# PSP operating point of one device, in its own frame
RAW = {"ids": 1.0, "ijs": 0.1, "ijd": 0.2, "igs": 0.01, "igd": 0.02,
       "ise": -1.11, "ide": 1.22, "ige": 0.03, "sdint": 1.0}


def find(case):
    with open(os.path.join(CASES, case)) as handle:
        return split.find_switch_devices(handle.read(), case)


def fails(case, words):
    try:
        find(case)
    except split.NetlistError as error:
        assert words in str(error), error
        return
    raise AssertionError(f"{case} was accepted")


def close(a, b):
    return abs(a - b) < 1e-9 * max(1.0, abs(b))


def drain_on_hold():
    switch, _ = find("split_drain_on_hold.spice")
    assert [switch[key].device.path for key in ("m1s", "m2s", "mr2")] == ["x37", "x63", "x30"]
    assert [switch[key].side for key in ("m1s", "m2s", "mr2")] == ["d", "d", "s"]
    assert close(switch["m1s"].area_um2, 0.272) and close(switch["m1s"].perimeter_um, 2.28)
    assert close(switch["m2s"].area_um2, 0.25) and close(switch["m2s"].perimeter_um, 2.1)


def source_on_hold():
    # one continued line and one in capitals
    switch, _ = find("split_source_on_hold.spice")
    assert [switch[key].device.path for key in ("m1s", "m2s", "mr2")] == ["x41", "x58", "x12"]
    assert [switch[key].side for key in ("m1s", "m2s", "mr2")] == ["s", "s", "d"]
    assert close(switch["m1s"].area_um2, 0.272) and close(switch["m1s"].perimeter_um, 2.28)
    assert close(switch["m2s"].area_um2, 0.25) and close(switch["m2s"].perimeter_um, 2.1)


def sign_follows_order():
    drain, _ = find("split_drain_on_hold.spice")
    source, _ = find("split_source_on_hold.spice")
    on_drain = split.hold_parts(drain["m1s"].side, RAW)
    on_source = split.hold_parts(source["m1s"].side, RAW)
    assert on_source == {"channel": 1.0, "junction": 0.1, "overlap": 0.01, "terminal": 1.11}
    assert on_drain == {"channel": -1.0, "junction": 0.2, "overlap": 0.02, "terminal": -1.22}

    # an interchange inside the model turns the drain case back into the source one
    assert split.hold_parts(drain["m1s"].side, dict(RAW, sdint=-1.0)) == on_source


def schematic_hierarchy():
    switch, flat = find("split_schematic.spice")
    assert [switch[key].device.path for key in ("m1s", "m2s", "mr2")] == \
        ["xswitch.xm1s", "xswitch.xm2s", "xswitch.xmr2"]
    assert [switch[key].side for key in ("m1s", "m2s", "mr2")] == ["s", "s", "s"]
    assert switch["m1s"].area_um2 is None
    assert flat.net_paths["xswitch_tmid"] == "xswitch.tmid" and flat.net_paths["ckb"] == "ckb"


def missing_m2s_fails():
    fails("split_missing_m2s.spice", "no M2S")


def garbled_line_fails():
    fails("split_garbled_line.spice", "3 terminals")


def m1s_twice_fails():
    fails("split_m1s_twice.spice", "M1S found 2 times")


TESTS = [drain_on_hold, source_on_hold, sign_follows_order, schematic_hierarchy,
         missing_m2s_fails, garbled_line_fails, m1s_twice_fails]

if __name__ == "__main__":
    run_tests(TESTS, "hold_leakage_split")
