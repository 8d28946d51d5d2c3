import statistics
from pathlib import Path

import pytest

from char import library, liberty, logic
from char import __main__ as command
from char.spice import Corner

ROOT = Path(__file__).resolve().parent.parent
KIT_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

# signoff's bound on the median error against the kit's tables, for Liberty of kind models (reference_extracted_pct)
MEDIAN_PCT = 10


def test_kit_inverter_matches_the_kit_tables(tmp_path, pdk_root):
    """char on the kit's own sg13g2_inv_1 agrees with the kit's Liberty, table by table, in the median."""
    netlist = ROOT / "build/extracted/sg13g2_inv_1.spice"
    assert netlist.is_file(), f"no {netlist} (make extracts it)"
    grid, _, _, _ = command.load_config(command.CONFIG)
    cell = logic.Cell("sg13g2_inv_1", ("A",), "Y", "!A")
    tt = Corner("tt", "tt", 1.2, 25)
    found, _ = library.characterise_cells([(cell, 1.0, netlist, tt)], grid, pdk_root, tmp_path)
    kit = liberty.parse((pdk_root / KIT_LIB).read_text()).one("cell", "sg13g2_inv_1").one("pin", "Y").one("timing")
    for name, ours in found["sg13g2_inv_1", "tt"].arcs[0].tables.items():
        theirs = liberty.numbers(kit.one(name).attributes["values"])
        errors = [100 * (mine / given - 1) for row, given_row in zip(ours, theirs) for mine, given in zip(row, given_row)]
        assert len(errors) == 49
        assert abs(statistics.median(errors)) <= MEDIAN_PCT, f"{name}: median error {statistics.median(errors):+.1f} %"
