import os
import subprocess
import sys

from run_cases import run_tests

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "hold_coupling.py")
CASES = os.path.join(ROOT, "tests", "cases")


def run(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True)


def figures(output):
    lines = output.splitlines()
    assert lines[-1].startswith("none extracted to: "), lines
    return {name: float(value) for name, value in (line.split(" = ") for line in lines[:-1])}, lines[-1]


def known_netlist():
    # ck to hold in both node orders with two spellings of femto; ckb and a driver node once
    result = run(os.path.join(CASES, "coupling_known.spice"))
    assert result.returncode == 0, result.stderr
    values, absent = figures(result.stdout)
    assert abs(values["hold_to_ck_ff"] - 0.020) < 1e-9, values
    assert abs(values["hold_to_ckb_ff"] - 0.200) < 1e-9, values
    assert "hold_to_clamp_n_ff" not in values and absent == "none extracted to: clamp_n sample", absent
    assert abs(values["hold_to_xdriver_sample_n_ff"] - 0.030) < 1e-9, values
    assert abs(values["hold_to_clocks_ff"] - 0.250) < 1e-9, values
    assert abs(values["hold_to_vss_ff"] - 97.4) < 1e-6, values


def garbled_value_fails():
    result = run(os.path.join(CASES, "coupling_garbled.spice"))
    assert result.returncode != 0 and "unreadable capacitance" in result.stderr, result


def missing_hold_fails():
    result = run(os.path.join(CASES, "coupling_no_hold.spice"))
    assert result.returncode != 0 and "not in the netlist" in result.stderr, result


def missing_file_fails():
    result = run(os.path.join(CASES, "no_such_netlist.spice"))
    assert result.returncode != 0 and result.stdout == "", result


CASES_RUN = [known_netlist, garbled_value_fails, missing_hold_fails, missing_file_fails]

if __name__ == "__main__":
    run_tests(CASES_RUN, "hold_coupling")
