"""Figures of the tt Liberty checked against our own ngspice decks, for what sign-off does not re-simulate."""

import os
import re
import subprocess
from pathlib import Path

import pytest

from char import liberty

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "tests/cases/char/second"
LIBERTY = ROOT / "build/lib/tt/beset_tt.lib"
EXTRACTED = ROOT / "build/extracted"
KIT = "ihp-sg13g2"
VDD = 1.2
PICO, FEMTO, NANO = 1e-12, 1e-15, 1e-9

# char takes a three-state cell's hidden energy from its lightest load
LIGHTEST_LOAD = 0.001

FAILURE = re.compile(r"error|failed|aborted|timestep too small|singular matrix|could not find|unable to open|unknown subckt",
                     re.IGNORECASE)
RESULT = re.compile(r"^result (\w+) (\S+)$", re.MULTILINE)


@pytest.fixture(scope="module")
def library():
    if not LIBERTY.is_file():
        pytest.fail(f"no Liberty at {LIBERTY}; build it first")
    return liberty.parse(LIBERTY.read_text())


def netlist(cell):
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"no extracted netlist at {path}; build it first")
    return path


def simulate(folder, pdk_root, deck, names, **values):
    """The named results that a deck echoes, after running it in its own folder."""
    osdi = sorted((pdk_root / KIT / "libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        pytest.fail(f"no compiled device models under {pdk_root / KIT}")
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", *(f"osdi {path}" for path in osdi)]) + "\n")
    models = f".lib {pdk_root / KIT}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt"
    (folder / "deck.sp").write_text((DECKS / f"{deck}.sp").read_text().format(models=models, **values))

    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, env=env, timeout=60)
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    trouble = FAILURE.search(log)
    if done.returncode or trouble:
        pytest.fail(f"ngspice on {deck} in {folder}: {trouble.group(0) if trouble else f'exit code {done.returncode}'}")

    found = {name: float(value) for name, value in RESULT.findall(log)}
    if missing := [name for name in names if name not in found]:
        pytest.fail(f"{deck} gave no result {', '.join(missing)}")
    return [found[name] for name in names]


def cell(library, name):
    return library.one("cell", name)


def related(pin, kind, name, **attributes):
    """The one group of a kind whose attributes match."""
    found = [group for group in pin.all(kind) if group.attributes.get("related_pin") == name
             and all(group.attributes.get(key) == value for key, value in attributes.items())]
    if len(found) != 1:
        pytest.fail(f"pin {pin.name} has {len(found)} {kind} groups for {name} {attributes}")
    return found[0]


def entry(table, slew, load=None):
    """A table's value at an index point, which must be on the grid."""
    slews = liberty.numbers(table.attributes["index_1"])[0]
    rows = liberty.numbers(table.attributes["values"])
    if load is None:
        return rows[0][slews.index(slew)]
    loads = liberty.numbers(table.attributes["index_2"])[0]
    return rows[slews.index(slew)][loads.index(load)]


def leakage(group, when):
    found = [float(item.attributes["value"]) for item in group.all("leakage_power") if item.attributes["when"] == when]
    if len(found) != 1:
        pytest.fail(f"{group.name} has {len(found)} leakage_power groups when {when}")
    return found[0]


def near(measured, expected, share, floor=0.0):
    return abs(measured - expected) <= max(share * abs(expected), floor)


def test_inverter_energy(library, pdk_root, tmp_path):
    slew, load = 0.0186, 0.0234
    power = related(cell(library, "beset_tgf_inv_1").one("pin", "Y"), "internal_power", "A")
    rise, fall = simulate(tmp_path, pdk_root, "inverter_energy", ["rise", "fall"],
                          netlist=netlist("beset_tgf_inv_1"), slew=slew, load=load)

    assert near(rise / PICO, entry(power.one("rise_power"), slew, load), 0.05), rise
    assert near(fall / PICO, entry(power.one("fall_power"), slew, load), 0.05), fall


def test_inverter_leakage(library, pdk_root, tmp_path):
    inverter = cell(library, "beset_tgf_inv_1")
    high, low, output_high, output_low = simulate(tmp_path, pdk_root, "inverter_leakage", ["high", "low", "yhigh", "ylow"],
                                                  netlist=netlist("beset_tgf_inv_1"))

    assert output_high < 0.1 * VDD < 0.9 * VDD < output_low
    assert near(high / PICO, leakage(inverter, "A&!Y"), 0.02), high
    assert near(low / PICO, leakage(inverter, "!A&Y"), 0.02), low


def test_guard_floating_leakage(library, pdk_root, tmp_path):
    power, = simulate(tmp_path, pdk_root, "guard_leakage", ["power"], netlist=netlist("beset_guard2_1"))

    assert near(power / PICO, leakage(cell(library, "beset_guard2_1"), "A&!B"), 0.02), power


def test_guard_output_capacitance(library, pdk_root, tmp_path):
    capacitance, = simulate(tmp_path, pdk_root, "guard_capacitance", ["capacitance"], netlist=netlist("beset_guard2_1"))
    listed = float(cell(library, "beset_guard2_1").one("pin", "Y").attributes["capacitance"])

    assert near(capacitance / PICO, listed, 0.25), capacitance


def test_guard_disable_delay(library, pdk_root, tmp_path):
    slew = 0.0966
    arc = related(cell(library, "beset_guard2_1").one("pin", "Y"), "timing", "A", timing_type="three_state_disable")
    fall, rise = simulate(tmp_path, pdk_root, "guard_disable_delay", ["fall", "rise"],
                          netlist=netlist("beset_guard2_1"), slew=slew)

    # the disable tables repeat one value across the loads
    assert near(fall / NANO, entry(arc.one("cell_fall"), slew, 0.001), 0.05, 0.002), fall
    assert near(rise / NANO, entry(arc.one("cell_rise"), slew, 0.001), 0.05, 0.002), rise


def test_guard_enable_energy(library, pdk_root, tmp_path):
    slew, load = 0.0186, 0.001
    power = related(cell(library, "beset_guard2_1").one("pin", "Y"), "internal_power", "A")
    before, energy = simulate(tmp_path, pdk_root, "guard_enable_energy", ["ybefore", "energy"],
                              netlist=netlist("beset_guard2_1"), slew=slew, load=load)

    assert before > 0.95 * VDD
    assert near(energy / PICO, entry(power.one("fall_power"), slew, load), 0.1, 0.05 * FEMTO / PICO), energy


def test_guard_hidden_energy(library, pdk_root, tmp_path):
    slew = 0.0186
    power = [group for group in cell(library, "beset_guard2_1").one("pin", "A").all("internal_power")
             if group.attributes.get("when") == "!B"]
    assert len(power) == 1, "pin A needs exactly one internal_power when !B"
    energy, = simulate(tmp_path, pdk_root, "guard_hidden_energy", ["energy"],
                       netlist=netlist("beset_guard2_1"), slew=slew, load=LIGHTEST_LOAD)

    assert near(energy / PICO, entry(power[0].one("rise_power"), slew), 0.1, 0.05 * FEMTO / PICO), energy
