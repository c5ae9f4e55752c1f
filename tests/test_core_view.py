import json
import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from gilt_radix.calibration import ideal_code_value  # noqa: E402

SOURCES = sorted(os.path.join(ROOT, "rtl", name) for name in os.listdir(os.path.join(ROOT, "rtl"))
                 if name.endswith(".sv")) + [os.path.join(ROOT, "cells", "adc_core.v"),
                                             os.path.join(ROOT, "tests", "logic", "core_bench.sv")]


@pytest.fixture(scope="module")
def conversion(tmp_path_factory):
    from cocotb_tools.runner import get_runner

    work = tmp_path_factory.mktemp("core_view")
    results = work / "results.json"
    runner = get_runner("icarus")
    runner.build(sources=SOURCES, hdl_toplevel="core_bench", build_dir=work / "build", always=True,
                 log_file=work / "build.log")
    runner.test(test_module="core_view", hdl_toplevel="core_bench", build_dir=work / "build",
                test_dir=os.path.join(ROOT, "tests", "logic"), results_xml=work / "results.xml",
                seed=1, extra_env={"CORE_RESULTS": str(results)}, log_file=work / "sim.log")
    assert results.exists(), f"the view's bench wrote no results, see {work}/sim.log"
    return json.loads(results.read_text())


def view_ports():
    with open(os.path.join(ROOT, "cells", "adc_core.v")) as stream:
        text = stream.read()
    header = text[text.index("module adc_core ("):text.index(");")]
    return [part.split()[-1].rstrip(",") for part in header.splitlines()[1:] if part.strip()]


def test_ports_match_the_schematic():
    with open(os.path.join(ROOT, "cells", "adc_core.spice")) as stream:
        line = next(line for line in stream if line.startswith(".subckt adc_core "))
    ports = line.split()[2:]
    assert view_ports() == ports


def test_the_abstract_has_exactly_the_view_ports():
    with open(os.path.join(ROOT, "lef", "adc_core.lef")) as stream:
        pins = re.findall(r"^\s*PIN (\w+)\s*$", stream.read(), re.MULTILINE)
    assert pins, "no PIN in lef/adc_core.lef"
    assert sorted(pins) == sorted(view_ports())


def test_every_pin_of_the_abstract_on_its_boundary():
    with open(os.path.join(ROOT, "lef", "adc_core.lef")) as stream:
        text = stream.read()
    width, height = map(float, re.search(r"SIZE ([\d.]+) BY ([\d.]+)", text).groups())
    pins = re.findall(r"PIN (\w+)(.*?)END \1", text, re.DOTALL)
    assert len(pins) == len(view_ports())
    for name, body in pins:
        rects = [tuple(map(float, rect)) for rect in re.findall(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)", body)]
        assert rects, f"pin {name} has no shape"
        assert any(abs(left) < 1e-6 or abs(bottom) < 1e-6 or abs(right - width) < 1e-6 or abs(top - height) < 1e-6
                   for left, bottom, right, top in rects), f"pin {name} is inside the core"


def test_levels_convert_within_one_lsb(conversion):
    rows = conversion["rows"]
    assert {row["word"] for row in rows} == {"nominal", "measured"}
    for row in rows:
        assert row["code"] is not None, f"no valid code at {row['vin']} V ({row['word']} word)"
        error = row["code"] - ideal_code_value(row["vin"])
        assert abs(error) <= 1.0, f"{row['vin']} V gave code {row['code']} ({row['word']} word)"


def test_codes_follow_the_input(conversion):
    codes = [row["code"] for row in conversion["rows"] if row["word"] == "measured"]
    assert all(low < high for low, high in zip(codes, codes[1:])), codes
