# ----------------------------------------------------------------------------
# test_vco_contrib.py   Tests of the ring mismatch group netlists and table
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import vco_contrib  # noqa: E402

NETLISTS = [CASES / "contrib_refcore.spice", CASES / "contrib_leaves.spice"]


def drawing(folder):
    """Names of the kit devices left drawing mismatch, by file."""
    names = set()
    for path in sorted(Path(folder).glob("*.spice")):
        for line in path.read_text().splitlines():
            found = vco_contrib.device(line)
            if found and "mm_ok=0" not in line:
                names.add(f"{path.stem}:{found[0]}")
    return names


# ---- groups -----------------------------------------------------------------------

def test_ibias_source_alone_draws_with_its_pins_swapped(tmp_path):
    vco_contrib.write_netlists("mpb", tmp_path, NETLISTS)
    # X4 has its gate on ibias and must stay off
    assert drawing(tmp_path) == {"contrib_refcore:X1"}


def test_core_is_refcore_without_the_ibias_source(tmp_path):
    vco_contrib.write_netlists("core", tmp_path, NETLISTS)
    assert drawing(tmp_path) == {f"contrib_refcore:X{n}" for n in (0, 2, 3, 4)}


def test_leaf_groups(tmp_path):
    expected = {
        "mnb": {"contrib_leaves:XMNB"},
        "mnm": {"contrib_leaves:XMNM", "contrib_leaves:XMPB"},
        # the stage's bypass is also XMPB and belongs to the rest
        "starving": {"contrib_leaves:XMPS", "contrib_leaves:XMNS"},
        "rest": {"contrib_leaves:XMRN", "contrib_leaves:XMPB", "contrib_leaves:XC",
                 "contrib_leaves:XN0"},
    }
    for group, names in expected.items():
        out = tmp_path / group
        vco_contrib.write_netlists(group, out, NETLISTS)
        assert drawing(out) == names, group


def test_rest_keeps_the_stage_bypass_but_not_the_bias_diode(tmp_path):
    vco_contrib.write_netlists("rest", tmp_path, NETLISTS)
    text = (tmp_path / "contrib_leaves.spice").read_text()
    bias, stage = text.split(".subckt vco_stage")
    assert "XMPB pbias pbias VDDL VDDL sg13_hv_pmos w=5u l=20u ng=1 m=1 mm_ok=0" in bias
    assert "XMPB sp run_l VDDL VDDL sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1\n" in stage


def test_full_and_bench(tmp_path):
    assert vco_contrib.write_netlists("full", tmp_path / "full", NETLISTS) == 14
    assert len(drawing(tmp_path / "full")) == 13  # XMPB is named in two cells
    assert "mm_ok=0" not in (tmp_path / "full" / "contrib_refcore.spice").read_text()
    assert vco_contrib.write_netlists("bench", tmp_path / "bench", NETLISTS) == 0
    assert drawing(tmp_path / "bench") == set()


def test_mm_ok_replaced_on_a_continued_line(tmp_path):
    vco_contrib.write_netlists("mpb", tmp_path, NETLISTS)
    text = (tmp_path / "contrib_refcore.spice").read_text()
    assert "X2 pg pg VDDH VDDH sg13_hv_pmos w=4u l=20u mm_ok=0\n" in text
    assert "mm_ok=1" not in text and "\n+" not in text


def test_other_lines_are_copied(tmp_path):
    vco_contrib.write_netlists("bench", tmp_path, NETLISTS)
    text = (tmp_path / "contrib_leaves.spice").read_text()
    assert "XCP out VSS cparasitic C=2f\n" in text
    assert "Cw1 VSS ibias 4.084e-17\n" in (tmp_path / "contrib_refcore.spice").read_text()


# ---- bad input --------------------------------------------------------------------

def test_unknown_group_fails(tmp_path):
    with pytest.raises(vco_contrib.ContribError, match="unknown group"):
        vco_contrib.write_netlists("ring", tmp_path, NETLISTS)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(vco_contrib.ContribError, match="missing netlist"):
        vco_contrib.write_netlists("full", tmp_path, NETLISTS + [tmp_path / "none.spice"])


def test_renamed_device_fails(tmp_path):
    leaves = tmp_path / "contrib_leaves.spice"
    leaves.write_text((CASES / "contrib_leaves.spice").read_text().replace("XMNB", "XMNX"))
    with pytest.raises(vco_contrib.ContribError, match="vco_bias:XMNB"):
        vco_contrib.write_netlists("full", tmp_path / "out", [NETLISTS[0], leaves])


def test_unclosed_subcircuit_fails(tmp_path):
    broken = tmp_path / "contrib_refcore.spice"
    broken.write_text((CASES / "contrib_refcore.spice").read_text().replace(".ends refcore", ""))
    with pytest.raises(vco_contrib.ContribError, match="no .ends"):
        vco_contrib.write_netlists("full", tmp_path / "out", [broken, NETLISTS[1]])


# ---- table ------------------------------------------------------------------------

def run_folder(tmp_path, values):
    for group, value in values.items():
        folder = tmp_path / group / "run" / "spec"
        folder.mkdir(parents=True)
        text = (CASES / "contrib_values.csv").read_text()
        (folder / "values.csv").write_text(text.replace("samples\",0.03", f"samples\",{value}"))
    return tmp_path


def test_spread_reads_its_corner():
    assert vco_contrib.spread(CASES / "contrib_values.csv", "tt") == pytest.approx(0.03)
    assert vco_contrib.spread(CASES / "contrib_values.csv", "slow") == pytest.approx(0.04)


def test_parts_add_in_quadrature(tmp_path):
    run = run_folder(tmp_path, {"mnb": 0.03, "core": 0.04, "bench": 0.002, "full": 0.05})
    text, failures = vco_contrib.table(run, "tt", ["core", "mnb", "bench", "full"])
    lines = text.splitlines()
    assert failures == []
    assert lines[1].split() == ["core", "4.00"]
    assert lines[2].split() == ["mnb", "3.00"]
    # bench and full are not parts of the sum
    assert lines[-1].split() == ["quadrature", "5.00"]


def test_missing_run_is_listed_and_leaves_no_sum(tmp_path):
    run = run_folder(tmp_path, {"core": 0.04})
    text, failures = vco_contrib.table(run, "tt", ["core", "mnb"])
    assert text.splitlines()[2].split() == ["mnb", "no", "figure"]
    assert "quadrature" not in text
    assert len(failures) == 1 and "missing" in failures[0]


def test_command_line_fails_on_a_missing_run(tmp_path, capsys):
    run = run_folder(tmp_path, {"core": 0.04})
    assert vco_contrib.main(["table", str(run), "tt", "core", "mnb"]) == 1
    assert "core" in capsys.readouterr().out


def test_missing_row_fails(tmp_path):
    with pytest.raises(vco_contrib.ContribError, match="0 vco_mismatch rows at fast"):
        vco_contrib.spread(CASES / "contrib_values.csv", "fast")


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text((CASES / "contrib_values.csv").read_text().replace("0.03", "n/a"))
    with pytest.raises(vco_contrib.ContribError, match="n/a"):
        vco_contrib.spread(path, "tt")


def test_command_line_fails_on_a_missing_netlist(tmp_path):
    assert vco_contrib.main(["netlists", "core", str(tmp_path), str(tmp_path / "none.spice")]) == 1
    assert vco_contrib.main(["table"]) == 2
